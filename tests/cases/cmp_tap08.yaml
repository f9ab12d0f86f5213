# Sizes of cmp_tap08, the clocked comparator of tap 8 of the 4-bit quantizer q4.
# Target: the quantization inverter trips at 1.600 V (1.1 V + 8 x 62.5 mV) with 2 uA through it,
# at tt, 3.3 V, 27 C.
# No torsiz command wrote this file: torsiz had no solver yet. The sizes come from DC sweeps of the whole clocked inverter
# (footer and header switches included) at tt, 3.3 V, 27 C over nMOS stacks of 7 to 10 and pMOS
# stacks of 1 to 3 unit devices of L 1 um, nMOS W 0.30 um, pMOS W 0.30 to 0.60 um: the table is the
# study "Sizing of cmp_tap08", with the script that made it.
# Chosen: 9 nMOS and 3 pMOS of W 0.30 um: trip 1.5994 V, 1.911 uA at the trip (that study's run).
format: 1
kit: ihp-sg13g2
generator: none; sizes taken from the study "Sizing of cmp_tap08"
cells:
  cmp_tap08:
    kind: comparator
    tap: 8
    target: {vm_v: 1.6, ids_ua: 2.0, corner: tt, vdd_v: 3.3, temp_c: 27}
    quantizer:
      l_um: 1.0
      n: {w_um: 0.30, stack: 9}
      p: {w_um: 0.30, stack: 3}
      footer: {w_um: 0.30, l_um: 0.45}
      header: {w_um: 0.30, l_um: 0.40}
    sharpener: same
