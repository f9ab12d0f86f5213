# The sizes file

sizes.yaml is the one hand-off between sizing and every later step: render, layout and the benches'
post scripts read only it and the kit file. `torsiz inverter -o` writes one comparator, `torsiz
flash` writes the slices of a flash quantizer and their latch. Every float is written to 6 decimals,
keys in a fixed order, and the file names its generator in its first comment lines.

## A comparator (`torsiz inverter --cell NAME --tap K -o SIZES`)

```yaml
format: 1
kit: ihp-sg13g2
generator: torsiz 0.1.0
tables:                       # provenance of every table the solver read
- {file: tt_27C.npz, corner: tt, temp_c: 27.0, tool_version: 0.1.0, header_sha256: 57e8...}
cells:
  cmp_tap08:
    kind: comparator
    tap: 8
    target: {vm_v: 1.6, ids_ua: 2.0, corner: tt, vdd_v: 3.3, temp_c: 27}
    quantizer:                # the clocked quantization inverter
      l_um: 1.0               # unit length of the stacked input devices
      n: {w_um: 0.315, stack: 9}
      p: {w_um: 0.32, stack: 3}
      footer: {w_um: 0.315, l_um: 0.45}
      header: {w_um: 0.32, l_um: 0.4}
    sharpener: same           # or a mapping of the quantizer's form
    solved: {vm_v: 1.601223, ids_ua: 2.005381, a0: 223.38, window_v: [1.5937, 1.6087], output_range_v: [0.797, 2.564]}
    predictions:              # the solver's trips at the 9 (VDD, T) points of tt
    - {vdd_v: 3.0, temp_c: -40, vm_v: 1.441788, trip_v: 1.441788}
```

## Slices of a flash quantizer (`torsiz flash`)

A slice is a comparator with a static latch behind it (VIN -> Q -> OUT -> T). Cells are named
slice01 to slice15 for 4 bits; each has the comparator's fields. The latch is one design for every
slice, kept once under `latch`, and drawn as the cell `latch`. `flash` records the request.

```yaml
flash: {bits: 4, fs_v: [1.1, 2.1], lsb_v: 0.0625, ids_ua: 2.0, l_um: 1.0}
latch:
  input: {n: {w_um: 0.3, l_um: 0.45}, p: {w_um: 0.3, l_um: 0.4}}     # D -> X while LAT is high
  feedback: {n: {w_um: 0.3, l_um: 0.45}, p: {w_um: 0.3, l_um: 0.4}}  # T -> X while LAT is low
  first: {n: {w_um: 0.3, l_um: 4.0}, p: {w_um: 0.3, l_um: 4.0}}      # inverter X -> XB
  second: {n: {w_um: 0.3, l_um: 0.45}, p: {w_um: 0.3, l_um: 0.4}}    # inverter XB -> T
cells:
  slice01:
    kind: slice
    tap: 1
    target: {vm_v: 1.1625, ids_ua: 2.0, corner: tt, vdd_v: 3.3, temp_c: 27}
```

The latch sizes above show the form only; the values are the ones `torsiz flash` writes.

## The encoder's cells (`torsiz flash`)

At 4 bits, `flash` also writes the sizes of the encoder's own cells under `encoder`, because the encoder
takes 15 thermometer bits. A sizes file with an encoder beside a flash block of other than 4 bits is
refused. The inverter makes the
register's CK-bar, xor2 has its input inverters, the transmission-gate mux and the output inverter,
and the register is two slice latches and the inverter, so it needs the `latch` mapping above. The
names inverter, xor2, register and encoder are taken.

```yaml
encoder:
  inverter: {n: {w_um: 0.3, l_um: 0.45}, p: {w_um: 0.3, l_um: 0.4}}
  xor2:
    input: {n: {w_um: 0.3, l_um: 0.45}, p: {w_um: 0.3, l_um: 0.4}}    # A -> AB, B -> BB
    mux: {n: {w_um: 0.3, l_um: 0.45}, p: {w_um: 0.3, l_um: 0.4}}      # A or AB -> N by B
    output: {n: {w_um: 0.3, l_um: 0.45}, p: {w_um: 0.3, l_um: 0.4}}   # N -> Y
```
