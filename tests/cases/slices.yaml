# Slices of taps 1, 8 and 15 of q4, for the tests of render and layout.
# Each cell is the quantizer that `torsiz inverter --vm V --ids 2u --l 1u --cell sliceKK --tap K` wrote from the tt
# tables of build/tables, with its kind set to slice, and the latch is torsiz.latch.LATCH.
# There is no flash block because three slices are not a whole 4-bit flash design, which sizes would refuse.
format: 1
kit: ihp-sg13g2
generator: torsiz 0.1.0
tables:
- {file: tt_27C.npz, corner: tt, temp_c: 27.0, tool_version: 0.1.0, header_sha256: 57e8244a50af411a64939ca881b5e0e6ffd8f6d75aefe12ffbe271c78707ac4a}
- {file: tt_m40C.npz, corner: tt, temp_c: -40.0, tool_version: 0.1.0, header_sha256: 1b945491fdf7c1d31baeca636ebab9e21ee399136e370c7ead236bdfd6ef7511}
- {file: tt_85C.npz, corner: tt, temp_c: 85.0, tool_version: 0.1.0, header_sha256: 866fab9499d67ea28418769dac9cd527de4ab17f4839e966ee73b18989596a8c}
latch:
  input:
    n: {w_um: 0.3, l_um: 0.45}
    p: {w_um: 0.3, l_um: 0.4}
  feedback:
    n: {w_um: 0.3, l_um: 0.45}
    p: {w_um: 0.3, l_um: 0.4}
  first:
    n: {w_um: 0.3, l_um: 4.0}
    p: {w_um: 0.3, l_um: 4.0}
  second:
    n: {w_um: 0.3, l_um: 0.45}
    p: {w_um: 0.3, l_um: 0.4}
cells:
  slice01:
    kind: slice
    tap: 1
    target: {vm_v: 1.1625, ids_ua: 2.0, corner: tt, vdd_v: 3.3, temp_c: 27}
    quantizer:
      l_um: 1.0
      n: {w_um: 0.345, stack: 3}
      p: {w_um: 0.33, stack: 6}
      footer: {w_um: 0.345, l_um: 0.45}
      header: {w_um: 0.33, l_um: 0.4}
    sharpener: same
    solved:
      vm_v: 1.163043
      ids_ua: 2.004666
      a0: 104.544474
      window_v: [1.153868, 1.177622]
      output_range_v: [0.447444, 2.2429]
    predictions:
    - {vdd_v: 3.0, temp_c: -40, vm_v: 1.092852, trip_v: 1.092852}
    - {vdd_v: 3.0, temp_c: 27, vm_v: 1.08693, trip_v: 1.08693}
    - {vdd_v: 3.0, temp_c: 85, vm_v: 1.072655, trip_v: 1.072655}
    - {vdd_v: 3.3, temp_c: -40, vm_v: 1.165229, trip_v: 1.165229}
    - {vdd_v: 3.3, temp_c: 27, vm_v: 1.163043, trip_v: 1.163043}
    - {vdd_v: 3.3, temp_c: 85, vm_v: 1.150447, trip_v: 1.150447}
    - {vdd_v: 3.6, temp_c: -40, vm_v: 1.23617, trip_v: 1.23617}
    - {vdd_v: 3.6, temp_c: 27, vm_v: 1.237721, trip_v: 1.237721}
    - {vdd_v: 3.6, temp_c: 85, vm_v: 1.227363, trip_v: 1.227363}
  slice08:
    kind: slice
    tap: 8
    target: {vm_v: 1.6, ids_ua: 2.0, corner: tt, vdd_v: 3.3, temp_c: 27}
    quantizer:
      l_um: 1.0
      n: {w_um: 0.315, stack: 9}
      p: {w_um: 0.32, stack: 3}
      footer: {w_um: 0.315, l_um: 0.45}
      header: {w_um: 0.32, l_um: 0.4}
    sharpener: same
    solved:
      vm_v: 1.601223
      ids_ua: 2.005381
      a0: 223.383405
      window_v: [1.593683, 1.60868]
      output_range_v: [0.796829, 2.564014]
    predictions:
    - {vdd_v: 3.0, temp_c: -40, vm_v: 1.441788, trip_v: 1.441788}
    - {vdd_v: 3.0, temp_c: 27, vm_v: 1.461573, trip_v: 1.461573}
    - {vdd_v: 3.0, temp_c: 85, vm_v: 1.47191, trip_v: 1.47191}
    - {vdd_v: 3.3, temp_c: -40, vm_v: 1.578881, trip_v: 1.578881}
    - {vdd_v: 3.3, temp_c: 27, vm_v: 1.601223, trip_v: 1.601223}
    - {vdd_v: 3.3, temp_c: 85, vm_v: 1.612837, trip_v: 1.612837}
    - {vdd_v: 3.6, temp_c: -40, vm_v: 1.714651, trip_v: 1.714651}
    - {vdd_v: 3.6, temp_c: 27, vm_v: 1.740609, trip_v: 1.740609}
    - {vdd_v: 3.6, temp_c: 85, vm_v: 1.75383, trip_v: 1.75383}
  slice15:
    kind: slice
    tap: 15
    target: {vm_v: 2.0375, ids_ua: 2.0, corner: tt, vdd_v: 3.3, temp_c: 27}
    quantizer:
      l_um: 1.0
      n: {w_um: 0.305, stack: 18}
      p: {w_um: 0.305, stack: 1}
      footer: {w_um: 0.305, l_um: 0.45}
      header: {w_um: 0.305, l_um: 0.4}
    sharpener: same
    solved:
      vm_v: 2.036517
      ids_ua: 2.010732
      a0: 256.86417
      window_v: [2.023839, 2.041216]
      output_range_v: [1.15708, 2.871373]
    predictions:
    - {vdd_v: 3.0, temp_c: -40, vm_v: 1.79088, trip_v: 1.79088}
    - {vdd_v: 3.0, temp_c: 27, vm_v: 1.83181, trip_v: 1.83181}
    - {vdd_v: 3.0, temp_c: 85, vm_v: 1.865455, trip_v: 1.865455}
    - {vdd_v: 3.3, temp_c: -40, vm_v: 1.99418, trip_v: 1.99418}
    - {vdd_v: 3.3, temp_c: 27, vm_v: 2.036517, trip_v: 2.036517}
    - {vdd_v: 3.3, temp_c: 85, vm_v: 2.07077, trip_v: 2.07077}
    - {vdd_v: 3.6, temp_c: -40, vm_v: 2.198744, trip_v: 2.198744}
    - {vdd_v: 3.6, temp_c: 27, vm_v: 2.242481, trip_v: 2.242481}
    - {vdd_v: 3.6, temp_c: 85, vm_v: 2.277065, trip_v: 2.277065}
