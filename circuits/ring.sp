* three-stage differential ring oscillator
.subckt ring iin ibias band2 band1 band0 fast ck ckb vdd vss

* band current and bias
* The tuning share (from iin) and the fixed share (from ibias) have their own
* diodes and their own tail halves. Only the fixed line vbnf is filtered, so
* vctrl still reaches the ring through vbn at full speed.
Xdac iin ibias band2 band1 band0 vbn ifix vdd vss band_dac
Xbias vbn ifix vbnf vbp fast vdd vss replica_bias

* three stages, last one crossed
Xcell1 a ab b bb vbp vbn vbnf vdd vss delay_cell
Xcell2 b bb c cb vbp vbn vbnf vdd vss delay_cell
Xcell3 c cb ab a vbp vbn vbnf vdd vss delay_cell

* clock buffers
* Their tails take the fixed line, so the buffer current stays put while vctrl moves.
Xbufck a ab vbnf ckpre ckbpre ck ckavg ckbavg vdd vss duty_buffer
Xbufckb ab a vbnf ckbpre ckpre ckb ckbavg ckavg vdd vss duty_buffer

* duty averages
* An RC takes each clock to its mean, which the trim pairs compare. With the
* trim gates, about 0.6 pF a line, the time constant is near 4 ns, so the duty
* settles within about 12 ns of a start with the averages at the rails.
XRA ck ckavg vss rppd w=1u l=19u b=0 $ 5 kohm, with XCA and the trim gates about 4 ns
XCA ckavg vss cap_cmim w=10u l=10u $ 150 fF, holds the line against the gates' edge kick
XRB ckb ckbavg vss rppd w=1u l=19u b=0 $ as XRA
XCB ckbavg vss cap_cmim w=10u l=10u $ as XCA

* wire loads of the drawn cell
* The cell is one row: band_dac and replica_bias at the left end, the three
* delay cells side by side (about 40 um each, loads above the pair and tail),
* and both duty buffers at the right end beside cell 3. Each true and
* complement pair runs on metal 2 at 1 um spacing, and vbn, vbnf and vbp run the
* length of the row under their MIMs. Wire is counted at 0.08 fF/um to ground
* and 0.04 fF/um to the other wire of the pair, from the kit's extraction
* coefficients for metal 2, and includes the drain and gate straps in the cells.
*   node      length    to ground   to its pair
*   b, c      75 um     6 fF        3 fF
*   a         130 um    10.4 fF     5.2 fF (return from cell 3 to cell 1)
*   ck        100 um    8 fF        4 fF (on to div2)
*   vbn, vbnf 200 um    16 fF
*   vbp       150 um    12 fF
* The drawn cell (layout/ring.py) carries more. Its capacitance-only extraction
* (make ring-wiring, layout of commit a8855fc) gives each node's wiring in
* total, to its pair and to the rails, against the estimate above. a and ab also
* climb to both buffers' inputs and take the buffers' input wiring.
*   node           estimate   extracted     to its pair   to vdd, vss
*   a, ab          15.6 fF    44.9, 46.3    9.8 fF        11.2, 9.3 and 11.2, 10.8
*   b, bb          9 fF       31.8, 31.9    3.4 fF        12.4, 4.7 and 12.4, 4.3
*   c, cb          9 fF       32.9, 33.5    3.4 fF        12.3, 4.8 and 12.3, 4.6
*   ck, ckb        12 fF      5.7, 5.6      0.0 fF        1.2, 1.9 and 1.1, 1.9
*   ckpre, ckbpre  -          21.6, 25.1    6.9 fF        5.6, 4.8 and 9.0, 4.4
*   vbn            16 fF      532.9         -             121.5, 94.6
*   vbnf           16 fF      173.3         -             4.0, 120.2
*   vbp            12 fF      103.3         -             49.2, 24.1
* These loads stay until the extracted ring replaces this schematic in
* hopquad.toml, and make layout drops them from the copy that LVS compares.
Cw_a a vss 10.4f
Cw_ab ab vss 10.4f
Cc_a a ab 5.2f
Cw_b b vss 6f
Cw_bb bb vss 6f
Cc_b b bb 3f
Cw_c c vss 6f
Cw_cb cb vss 6f
Cc_c c cb 3f
Cw_ck ck vss 8f
Cw_ckb ckb vss 8f
Cc_ck ck ckb 4f
Cw_vbn vbn vss 16f
Cw_vbnf vbnf vss 16f
Cw_vbp vbp vss 12f
.ends ring
