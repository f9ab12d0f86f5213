# Small tables for the tests

tt_27C.npz and tt_85C.npz were made by

    torsiz char --corners tt --temps 27,85 --step 0.3 --w 0.3u,1u --vsb 0,0.6 -o DIR

(torsiz 0.1.0, IHP SG13G2 0.3.0 under /opt/pdk), a grid reduced to VGS and VDS steps of 0.3 V, two
widths and two VSB. The tests load them with requests that differ in one field, and at points just
inside and just past the grid's edges. The tt 27 C file passed char's three measured points.
