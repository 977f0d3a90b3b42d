# CRC models: bit-serial reference and phase-accurate slice model

Two executable models define what the CRC macro must compute:

* `trapeza.crc` – the bit-serial LFSR reference (paper Fig. 1), plus the
  `trapeza crc` command.
* `trapeza.slice_model` – a slice-level, phase-accurate model of the datapath
  of paper Sec. 5.2 / Fig. 8. The transistor-level macro is compared against
  its trace bit by bit and phase by phase.

Both are checked against each other on random cases for n = 1..32 and on the
committed vectors in `tests/cases/crc_cases.json` (regenerate with
`.venv/bin/python scripts/gen_cases.py`; `--check` reports staleness).

## Bit-serial reference (`trapeza.crc`)

Direct (non-augmented) form, message MSB first:

```
for each message bit b:
    fb  = b ^ R[n-1]
    R   = (R << 1) & (2^n - 1)
    if fb: R ^= poly
```

so after k bits `R = (init·x^k + M(x)·x^n) mod (x^n + poly)`. `poly` is in
normal form with the x^n term implied (0x1021 for x^16+x^12+x^5+1); any
`poly` and `init` that fit in n bits are accepted, including polynomials
without the x^0 term. This register is what the hardware holds.

`crc()` wraps it in the catalogue ("Rocksoft") parameters so published check
values reproduce: `refin` feeds each byte LSB first, `refout` bit-reverses the
final register, `xorout` is xored in last. `init` is the value loaded into the
unreflected register, as in the catalogue: CRC-16/ISO-IEC-14443-3-A is
`poly 0x1021 init 0xC6C6 refin refout` (check 0xBF05); 0xC6C6 is the bit
reversal of the standard's preset 0x6363.

CLI: `trapeza crc --width 16 --poly 0x1021 --init 0x6363 --message-hex 313233`
(or `--message-bits 1011…`, optional `--refin --refout --xorout 0x…`) prints
the CRC zero-padded to the width, e.g. `0x0B10`. Bad input (width outside
1..64, poly/init/xorout wider than n, non-hex or odd-length hex, bits other
than 0/1, empty or missing message, `--refin` with a bit count that is not a
multiple of 8) is a `TrapezaError`: one line naming the value, exit code 2.

## Slice model structure

n slices of four gates, each gate clocked by one of the four power-clock
phases φ0..φ3, plus the generator polynomial unit. Net `CRi` is register bit i.

| slice | φ0 | φ1 | φ2 | φ3 |
|---|---|---|---|---|
| i = 1..n-1 | `buf` CR(i-1) (synchronisation) | `rbuf` (R1 clears) | `xor` with PGi | `mux` R3 ? bi : xor → CRi |
| 0 (LSB) | `xor` m ^ CR(n-1) → FB | `mux` PA0 ? FB : 0 | `rbuf` (R2 clears) | `mux` R3 ? b0 : rbuf → CR0 |
| poly unit i | `and` gi·R0 → PAi | `mux` PAi ? FB : 0 → PGi (i ≥ 1) | | |

`build_datapath(n)` returns this as `Gate(name, kind, phase, inputs, output,
slice)` records; `Datapath.slices()` gives the four gates of each slice in
phase order and `poly_unit()` the rest, for the tiler. Input order: `mux` is
`(sel, in0, in1)` (output `in1` when sel = 1), `rbuf` is `(in, reset)`
(output `in AND NOT reset`). Net `0` is a constant logic zero.

Every gate reads only outputs of the previous phase (φ3 feeds φ0 of the next
cycle) or external inputs; this is checked in `simulate` and in the tests.
Hence both of the paper's feed-forward paths are four gates long:
path 1 CR(i-1) → buf → rbuf → xor → mux, path 2 m → s0.xor → p_i.mux →
s_i.xor → s_i.mux (the paper's "two XOR gates and two MUXs"), and the feedback
path CR(n-1) → s0.xor closes in exactly one power-clock cycle.

## Timing

A *slot* is one quarter of a power-clock period. Cycle c spans slots
4c..4c+3; φk evaluates in slot 4c+k, holds in 4c+k+1, recovers in 4c+k+2 and
idles in 4c+k+3. A PFAL output is a valid level only in its hold slot, which
is exactly the slot in which φk+1 evaluates and reads it.

`simulate(n, poly, init, bits, reset_cycles=1)` returns a `Result` whose
`trace[s]` maps every gate name to its output in slot s: 0/1 for the gates in
hold (φ((s-1) mod 4)), `None` for all others. `None` also marks a held value
that is undetermined, which only happens in the first load cycle before reset
has propagated (φ0/φ1 gates reading the never-loaded register).

* **Reset / initial load.** Cycles 0..reset_cycles-1 drive R1 = R2 = 1
  (resettable buffers output 0), R0 = 0 (polynomial unit selects 0) and
  R3 = 1 (the φ3 MUXes select bi). One such cycle is enough: the register
  holds `init` in slot 4 (φ3 hold of cycle 0), from any unknown prior state.
* **Message presentation.** Bit j (MSB first) is consumed in cycle
  c = reset_cycles + j by `s0.xor` at φ0, so it must be a valid level in slot
  4c, i.e. driven by a φ3 gate (the paper's delay cell after the 16:1 MUX) and
  held for that φ3 hold quarter. During these cycles R0 = 1, R1 = R2 = R3 = 0.
* **External input phases** (`EXTERNAL_PHASE`): m, R0, gi by φ3; R1 by φ0;
  R2 by φ1; R3 and bi by φ2. gi and bi are static during a computation.
* **Throughput / latency.** One message bit per power-clock cycle (4 phases);
  each bit reaches the register 4 phases after it is sampled.
* **CRC valid.** After k message bits with one load cycle the register
  CR(n-1..0) equals `lfsr(n, poly, init, bits)` in slot 4(k+1), the φ3 hold
  of cycle k (the last message cycle). `Result.valid_slot` gives this slot,
  `Result.registers[c]` the register after every cycle, `register_at(result,
  slot)` reads it from the trace. For the paper's 16-bit message that is
  16 cycles = 64 phases after the first message bit, matching Sec. 6.5 (the
  paper's 75 also counts 7 phases of counter/multiplexer before and 4 for the
  register unit after, which are not part of this model).

## Interpretation of the paper

Fig. 8 itself is not available as a drawing, only its description, so:

* **Gate order in identical slices** follows the listing order in Sec. 5.2
  (synchronisation buffer, resettable buffer, XOR, MUX). Putting the XOR at φ2
  is also the only order in which path 2 (s0.xor, poly MUX, XOR, MUX) has the
  "fixed latency of four logic gates" the paper states.
* **LSB slice.** "XOR moved" is taken as the XOR forming the feedback
  m ⊕ CR(n-1) at φ0, so the message bit and the fed-back MSB meet at the same
  phase, followed by the φ1 gate, the resettable buffer at φ2 and the MUX.
  The resettable buffer therefore sits one phase later than in the identical
  slices, which is why the paper needs two reset signals, R1 and R2.
* **x^0 term.** The paper hard-wires g0 = 1 (LSB slice has a plain buffer and
  the polynomial unit has n-1 AND/MUX pairs). Since any polynomial must be
  accepted, the LSB slice's φ1 gate is the polynomial-unit MUX for g0
  (`PA0 ? FB : 0`, with `p0.and` = g0·R0); with g0 = 1 and R0 = 1 it is
  exactly the paper's buffer. The n-th polynomial term is implied.
* **Polynomial unit.** AND(gi, R0) at φ0 driving the select of a MUX at φ1
  choosing 0 or FB. The paper's "0x8810 corresponds to g1..g15" does not
  match any bit ordering of x^16+x^12+x^5+1 we could derive (gi at bit 16-i
  gives 0x0810, one bit short); here gi is simply bit i of the normal-form
  polynomial (0x1021).
* **R3 / reset.** The load MUX is the last gate, so R3 alone defines the
  register; the resettable buffers additionally clear internal nodes, as the
  paper's reset does. What happens after the last bit (the paper's two-cycle
  wait and clearing of the datapath while the register unit retains the CRC)
  belongs to the controller and register unit and is not modelled.
* **Hold-only validity.** The trace reports a level only during a gate's hold
  quarter; during evaluate the output is ramping and during recovery/idle it
  is discharged, which is the PFAL behaviour the transistor comparison should
  sample (e.g. at mid-hold).
