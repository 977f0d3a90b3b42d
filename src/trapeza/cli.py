# SPDX-License-Identifier: Apache-2.0
"""The `trapeza` command. Each subcommand lives beside the code it drives."""
from __future__ import annotations

import argparse
import sys

from . import TrapezaError


def _add_crc(sub):
    from . import crc
    p = sub.add_parser("crc", help="bit-serial LFSR reference CRC")
    crc.add_arguments(p)
    p.set_defaults(func=crc.run_cli)


def _add_cells(sub):
    from . import build
    p = sub.add_parser("cells", help="generate cells and their views into build/")
    build.add_arguments(p)
    p.set_defaults(func=build.run_cli)


def _add_block(sub):
    from . import block
    p = sub.add_parser("block", help="place and route a block using every row cell, check it")
    block.add_arguments(p)
    p.set_defaults(func=block.run_cli)


def _add_views(sub):
    from . import views
    p = sub.add_parser("views", help="characterize logic cells; write Liberty, Verilog, "
                       "merged LEF into views/ and datasheets into build/")
    views.add_arguments(p)
    p.set_defaults(func=views.run_cli)


def _add_kitxor(sub):
    from .verify import kitxor
    p = sub.add_parser("kitxor", help="XOR every cell against same-width kit cells "
                       "(hd, hdll): no cell may equal a kit cell")
    kitxor.add_arguments(p)
    p.set_defaults(func=kitxor.run_cli)


def _add_macro(sub):
    from . import macro
    p = sub.add_parser("macro", help="the n-slice CRC macro: plan, netlists, layout")
    macro.add_arguments(p)
    p.set_defaults(func=macro.run_cli)


def _add_latch(sub):
    from . import latch
    p = sub.add_parser("latch", help="the PFAL enable latch: plan, schematic, ngspice proof")
    latch.add_arguments(p)
    p.set_defaults(func=latch.run_cli)


def _add_celltable(sub):
    from . import celltable
    p = sub.add_parser("celltable", help="regenerate docs/cells.md (every cell, one row)")
    celltable.add_arguments(p)
    p.set_defaults(func=celltable.run_cli)


def _add_shortfalls(sub):
    from . import shortfalls
    p = sub.add_parser("shortfalls", help="the figures not met yet (docs/shortfalls.toml), "
                       "each measured again now")
    shortfalls.add_arguments(p)
    p.set_defaults(func=shortfalls.run_cli)


def _add_release(sub):
    from . import release
    p = sub.add_parser("release", help="bump the version and tag it; refused while "
                       "docs/shortfalls.toml holds a row")
    release.add_arguments(p)
    p.set_defaults(func=release.run_cli)


def parser() -> argparse.ArgumentParser:
    ap = argparse.ArgumentParser(prog="trapeza", description=__doc__)
    sub = ap.add_subparsers(dest="cmd", required=True)
    _add_crc(sub)
    _add_cells(sub)
    _add_views(sub)
    _add_block(sub)
    _add_kitxor(sub)
    _add_macro(sub)
    _add_latch(sub)
    _add_celltable(sub)
    _add_shortfalls(sub)
    _add_release(sub)
    return ap


def main(argv: list[str] | None = None) -> int:
    args = parser().parse_args(argv)
    try:
        return args.func(args) or 0
    except TrapezaError as e:
        print(f"trapeza: error: {e}", file=sys.stderr)
        return e.exit_code


if __name__ == "__main__":
    sys.exit(main())
