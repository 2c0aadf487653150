* ==============================================================================
* dtc.spice                   9-bit digital-to-time converter
* ==============================================================================
.subckt dtc in out c0 c1 c2 c3 c4 c5 c6 c7 c8 vdd vss

* ------------------------------------------------------------------------------
* Entry chain
* ------------------------------------------------------------------------------
* The tap bits c5 to c8 pick one of 16 cells where the edge enters a chain of
* NAND2 and inverter cells, and the edge runs through every cell below it to
* w0. Every code's path ends in the same cells, and the cells above the entry
* hold still, so the chain has no shared selector node whose edge depends on
* where the code sits in a group: a line tapped through a multiplexer gave
* taps that differed by 3 to 6 ps once drawn, from wiring coupled into its
* shared group nodes (doc/design_notes.rst 5.3). A tap is one NAND2 rise
* and one inverter fall.

* Input buffer: a minimum stage, then a stage for the 16 entry gates and the
* ind wire along the chain (about 30 fF).
xmp_ib       inb    in     vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmn_ib       inb    in     vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp_id       ind    inb    vdd    vdd  sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
xmn_id       ind    inb    vss    vss  sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1

* Each cell k: entry NAND3 x = !(ind e1(k mod 4) e2(k div 4)), ind next to the
* output so that every cell's ind device sits at one place in its stack;
* chain NAND2 y = !(w(k+1) x) and inverter w = !y.
* Chain NAND2 p 2.52 (its rise) and inverter n 3.36 (its fall) set the rising
* tap: 53.1 ps at tt on the capacitance-only extraction, 29.6 fine steps. The
* NAND2's rise tracks the fine driver's pull-up within 3% over tt, ss, ff,
* ss_cold and ff_hot, while the inverter's fall, a third of the tap, moves
* from 0.85 to 1.15 of it. Both are 1.4 and 1.33 times their former sizes,
* which shortened the tap from 57.8 ps, so that the 3 ps allowed at a tap
* boundary is a larger share of it (1.7 fine steps at tt). NAND2 n 1.68 and
* inverter p 1.68 carry the falling edge: the last code's falling edge has
* left the chain 2.3 ns after the reference falls at tt (3.0 ns at ss, 2.9
* ns at ss_cold), well before the next rising edge. Entry NAND3 at 0.84: its
* delay is common to every code.

* cell 16: chain alone, inputs at vdd, so that cell 15 has a neighbour like the others
xmpa_y16     y16    vdd    vdd    vdd  sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
xmpb_y16     y16    vdd    vdd    vdd  sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
xmna_y16     y16    vdd    ya16   vss  sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xmnb_y16     ya16   vdd    vss    vss  sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xmp_w16      w16    y16    vdd    vdd  sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xmn_w16      w16    y16    vss    vss  sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3

* cell 15
xmpa_x15     n15    ind    vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmpb_x15     n15    e13    vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmpc_x15     n15    e23    vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmna_x15     n15    ind    na15   vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmnb_x15     na15   e13    nb15   vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmnc_x15     nb15   e23    vss    vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmpa_y15     y15    w16    vdd    vdd  sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
xmpb_y15     y15    n15    vdd    vdd  sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
xmna_y15     y15    w16    ya15   vss  sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xmnb_y15     ya15   n15    vss    vss  sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xmp_w15      w15    y15    vdd    vdd  sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xmn_w15      w15    y15    vss    vss  sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3

* cell 14
xmpa_x14     n14    ind    vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmpb_x14     n14    e12    vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmpc_x14     n14    e23    vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmna_x14     n14    ind    na14   vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmnb_x14     na14   e12    nb14   vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmnc_x14     nb14   e23    vss    vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmpa_y14     y14    w15    vdd    vdd  sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
xmpb_y14     y14    n14    vdd    vdd  sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
xmna_y14     y14    w15    ya14   vss  sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xmnb_y14     ya14   n14    vss    vss  sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xmp_w14      w14    y14    vdd    vdd  sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xmn_w14      w14    y14    vss    vss  sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3

* cell 13
xmpa_x13     n13    ind    vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmpb_x13     n13    e11    vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmpc_x13     n13    e23    vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmna_x13     n13    ind    na13   vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmnb_x13     na13   e11    nb13   vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmnc_x13     nb13   e23    vss    vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmpa_y13     y13    w14    vdd    vdd  sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
xmpb_y13     y13    n13    vdd    vdd  sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
xmna_y13     y13    w14    ya13   vss  sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xmnb_y13     ya13   n13    vss    vss  sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xmp_w13      w13    y13    vdd    vdd  sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xmn_w13      w13    y13    vss    vss  sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3

* cell 12
xmpa_x12     n12    ind    vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmpb_x12     n12    e10    vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmpc_x12     n12    e23    vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmna_x12     n12    ind    na12   vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmnb_x12     na12   e10    nb12   vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmnc_x12     nb12   e23    vss    vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmpa_y12     y12    w13    vdd    vdd  sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
xmpb_y12     y12    n12    vdd    vdd  sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
xmna_y12     y12    w13    ya12   vss  sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xmnb_y12     ya12   n12    vss    vss  sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xmp_w12      w12    y12    vdd    vdd  sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xmn_w12      w12    y12    vss    vss  sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3

* cell 11
xmpa_x11     n11    ind    vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmpb_x11     n11    e13    vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmpc_x11     n11    e22    vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmna_x11     n11    ind    na11   vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmnb_x11     na11   e13    nb11   vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmnc_x11     nb11   e22    vss    vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmpa_y11     y11    w12    vdd    vdd  sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
xmpb_y11     y11    n11    vdd    vdd  sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
xmna_y11     y11    w12    ya11   vss  sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xmnb_y11     ya11   n11    vss    vss  sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xmp_w11      w11    y11    vdd    vdd  sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xmn_w11      w11    y11    vss    vss  sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3

* cell 10
xmpa_x10     n10    ind    vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmpb_x10     n10    e12    vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmpc_x10     n10    e22    vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmna_x10     n10    ind    na10   vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmnb_x10     na10   e12    nb10   vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmnc_x10     nb10   e22    vss    vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmpa_y10     y10    w11    vdd    vdd  sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
xmpb_y10     y10    n10    vdd    vdd  sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
xmna_y10     y10    w11    ya10   vss  sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xmnb_y10     ya10   n10    vss    vss  sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xmp_w10      w10    y10    vdd    vdd  sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xmn_w10      w10    y10    vss    vss  sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3

* cell 9
xmpa_x9      n9     ind    vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmpb_x9      n9     e11    vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmpc_x9      n9     e22    vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmna_x9      n9     ind    na9    vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmnb_x9      na9    e11    nb9    vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmnc_x9      nb9    e22    vss    vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmpa_y9      y9     w10    vdd    vdd  sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
xmpb_y9      y9     n9     vdd    vdd  sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
xmna_y9      y9     w10    ya9    vss  sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xmnb_y9      ya9    n9     vss    vss  sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xmp_w9       w9     y9     vdd    vdd  sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xmn_w9       w9     y9     vss    vss  sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3

* cell 8
xmpa_x8      n8     ind    vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmpb_x8      n8     e10    vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmpc_x8      n8     e22    vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmna_x8      n8     ind    na8    vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmnb_x8      na8    e10    nb8    vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmnc_x8      nb8    e22    vss    vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmpa_y8      y8     w9     vdd    vdd  sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
xmpb_y8      y8     n8     vdd    vdd  sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
xmna_y8      y8     w9     ya8    vss  sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xmnb_y8      ya8    n8     vss    vss  sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xmp_w8       w8     y8     vdd    vdd  sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xmn_w8       w8     y8     vss    vss  sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3

* cell 7
xmpa_x7      n7     ind    vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmpb_x7      n7     e13    vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmpc_x7      n7     e21    vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmna_x7      n7     ind    na7    vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmnb_x7      na7    e13    nb7    vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmnc_x7      nb7    e21    vss    vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmpa_y7      y7     w8     vdd    vdd  sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
xmpb_y7      y7     n7     vdd    vdd  sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
xmna_y7      y7     w8     ya7    vss  sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xmnb_y7      ya7    n7     vss    vss  sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xmp_w7       w7     y7     vdd    vdd  sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xmn_w7       w7     y7     vss    vss  sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3

* cell 6
xmpa_x6      n6     ind    vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmpb_x6      n6     e12    vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmpc_x6      n6     e21    vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmna_x6      n6     ind    na6    vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmnb_x6      na6    e12    nb6    vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmnc_x6      nb6    e21    vss    vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmpa_y6      y6     w7     vdd    vdd  sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
xmpb_y6      y6     n6     vdd    vdd  sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
xmna_y6      y6     w7     ya6    vss  sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xmnb_y6      ya6    n6     vss    vss  sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xmp_w6       w6     y6     vdd    vdd  sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xmn_w6       w6     y6     vss    vss  sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3

* cell 5
xmpa_x5      n5     ind    vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmpb_x5      n5     e11    vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmpc_x5      n5     e21    vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmna_x5      n5     ind    na5    vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmnb_x5      na5    e11    nb5    vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmnc_x5      nb5    e21    vss    vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmpa_y5      y5     w6     vdd    vdd  sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
xmpb_y5      y5     n5     vdd    vdd  sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
xmna_y5      y5     w6     ya5    vss  sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xmnb_y5      ya5    n5     vss    vss  sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xmp_w5       w5     y5     vdd    vdd  sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xmn_w5       w5     y5     vss    vss  sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3

* cell 4
xmpa_x4      n4     ind    vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmpb_x4      n4     e10    vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmpc_x4      n4     e21    vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmna_x4      n4     ind    na4    vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmnb_x4      na4    e10    nb4    vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmnc_x4      nb4    e21    vss    vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmpa_y4      y4     w5     vdd    vdd  sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
xmpb_y4      y4     n4     vdd    vdd  sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
xmna_y4      y4     w5     ya4    vss  sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xmnb_y4      ya4    n4     vss    vss  sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xmp_w4       w4     y4     vdd    vdd  sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xmn_w4       w4     y4     vss    vss  sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3

* cell 3
xmpa_x3      n3     ind    vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmpb_x3      n3     e13    vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmpc_x3      n3     e20    vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmna_x3      n3     ind    na3    vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmnb_x3      na3    e13    nb3    vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmnc_x3      nb3    e20    vss    vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmpa_y3      y3     w4     vdd    vdd  sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
xmpb_y3      y3     n3     vdd    vdd  sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
xmna_y3      y3     w4     ya3    vss  sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xmnb_y3      ya3    n3     vss    vss  sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xmp_w3       w3     y3     vdd    vdd  sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xmn_w3       w3     y3     vss    vss  sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3

* cell 2
xmpa_x2      n2     ind    vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmpb_x2      n2     e12    vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmpc_x2      n2     e20    vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmna_x2      n2     ind    na2    vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmnb_x2      na2    e12    nb2    vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmnc_x2      nb2    e20    vss    vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmpa_y2      y2     w3     vdd    vdd  sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
xmpb_y2      y2     n2     vdd    vdd  sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
xmna_y2      y2     w3     ya2    vss  sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xmnb_y2      ya2    n2     vss    vss  sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xmp_w2       w2     y2     vdd    vdd  sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xmn_w2       w2     y2     vss    vss  sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3

* cell 1
xmpa_x1      n1     ind    vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmpb_x1      n1     e11    vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmpc_x1      n1     e20    vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmna_x1      n1     ind    na1    vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmnb_x1      na1    e11    nb1    vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmnc_x1      nb1    e20    vss    vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmpa_y1      y1     w2     vdd    vdd  sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
xmpb_y1      y1     n1     vdd    vdd  sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
xmna_y1      y1     w2     ya1    vss  sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xmnb_y1      ya1    n1     vss    vss  sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xmp_w1       w1     y1     vdd    vdd  sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xmn_w1       w1     y1     vss    vss  sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3

* cell 0
xmpa_x0      n0     ind    vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmpb_x0      n0     e10    vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmpc_x0      n0     e20    vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmna_x0      n0     ind    na0    vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmnb_x0      na0    e10    nb0    vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmnc_x0      nb0    e20    vss    vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmpa_y0      y0     w1     vdd    vdd  sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
xmpb_y0      y0     n0     vdd    vdd  sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
xmna_y0      y0     w1     ya0    vss  sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xmnb_y0      ya0    n0     vss    vss  sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xmp_w0       w0     y0     vdd    vdd  sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xmn_w0       w0     y0     vss    vss  sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3

* cell o: chain alone after cell 0, x at vdd, so that cell 0 drives a cell like
* the others; its output wo drives the fine node
xmpa_yo      yo     w0     vdd    vdd  sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
xmpb_yo      yo     vdd    vdd    vdd  sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
xmna_yo      yo     w0     yao    vss  sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xmnb_yo      yao    vdd    vss    vss  sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xmp_wo       wo     yo     vdd    vdd  sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xmn_wo       wo     yo     vss    vss  sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3

* ------------------------------------------------------------------------------
* Tap decoders: e1 from c5, c6 and e2 from c7, c8, one of four each
* ------------------------------------------------------------------------------
* code complements (minimum size, static between edges)
xmp_c5b      c5b    c5     vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmn_c5b      c5b    c5     vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp_c6b      c6b    c6     vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmn_c6b      c6b    c6     vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp_c7b      c7b    c7     vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmn_c7b      c7b    c7     vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp_c8b      c8b    c8     vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmn_c8b      c8b    c8     vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* level 1 enables from c5, c6
xmpa_e10     e1b0   c5b    vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmpb_e10     e1b0   c6b    vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmna_e10     e1b0   c5b    x_e10  vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmnb_e10     x_e10  c6b    vss    vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmp_e10      e10    e1b0   vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmn_e10      e10    e1b0   vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmpa_e11     e1b1   c5     vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmpb_e11     e1b1   c6b    vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmna_e11     e1b1   c5     x_e11  vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmnb_e11     x_e11  c6b    vss    vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmp_e11      e11    e1b1   vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmn_e11      e11    e1b1   vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmpa_e12     e1b2   c5b    vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmpb_e12     e1b2   c6     vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmna_e12     e1b2   c5b    x_e12  vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmnb_e12     x_e12  c6     vss    vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmp_e12      e12    e1b2   vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmn_e12      e12    e1b2   vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmpa_e13     e1b3   c5     vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmpb_e13     e1b3   c6     vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmna_e13     e1b3   c5     x_e13  vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmnb_e13     x_e13  c6     vss    vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmp_e13      e13    e1b3   vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmn_e13      e13    e1b3   vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* level 2 enables from c7, c8
xmpa_e20     e2b0   c7b    vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmpb_e20     e2b0   c8b    vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmna_e20     e2b0   c7b    x_e20  vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmnb_e20     x_e20  c8b    vss    vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmp_e20      e20    e2b0   vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmn_e20      e20    e2b0   vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmpa_e21     e2b1   c7     vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmpb_e21     e2b1   c8b    vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmna_e21     e2b1   c7     x_e21  vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmnb_e21     x_e21  c8b    vss    vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmp_e21      e21    e2b1   vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmn_e21      e21    e2b1   vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmpa_e22     e2b2   c7b    vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmpb_e22     e2b2   c8     vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmna_e22     e2b2   c7b    x_e22  vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmnb_e22     x_e22  c8     vss    vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmp_e22      e22    e2b2   vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmn_e22      e22    e2b2   vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmpa_e23     e2b3   c7     vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmpb_e23     e2b3   c8     vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmna_e23     e2b3   c7     x_e23  vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmnb_e23     x_e23  c8     vss    vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmp_e23      e23    e2b3   vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmn_e23      e23    e2b3   vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ------------------------------------------------------------------------------
* Fine steps
* ------------------------------------------------------------------------------
* Each fine unit is a PMOS gate on the fine node, with source and drain at vdd
* when its bit is set and at vss when not. The node rises through the driver's
* pull-up, so a set unit stays inverted over the half swing that sets the delay.
* NMOS units on a falling node lose step against the tap at slow, 1.71 V and
* -40 C (34.2 fine steps a tap), where these hold 31.2. Switch inverters scale
* with the unit count so each bit sees the same RC, and a minimum inverter
* ahead of each makes a set bit's level vdd.

* driver: pull-up 3.36 and unit 1.37 give a fine step of 1.79 ps at tt on the
* extraction. The pull-up's strength against the unit load sets the fast
* corner: with 1.5 um units a 3.78 pull-up put the tap 3.4% more fine steps
* at ff than at tt, a 2.52 one 1.6% fewer, and 3.36 puts ff within 0.5% of
* tt. The pull-down carries only the falling edge.
xmp_drv      fine   wo     vdd    vdd  sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
xmn_drv      fine   wo     vss    vss  sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1

* c0: 1 unit
xmp_xb0      xb0    c0     vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmn_xb0      xb0    c0     vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp_x0       x0     xb0    vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmn_x0       x0     xb0    vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmcp0_0      x0     fine   x0     vdd  sky130_fd_pr__pfet_01v8 w=1.37 l=0.15 ad=0.3973 as=0.3973 pd=3.32 ps=3.32

* c1: 2 units
xmp_xb1      xb1    c1     vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmn_xb1      xb1    c1     vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp_x1       x1     xb1    vdd    vdd  sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xmn_x1       x1     xb1    vss    vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmcp1_0      x1     fine   x1     vdd  sky130_fd_pr__pfet_01v8 w=1.37 l=0.15 ad=0.3973 as=0.3973 pd=3.32 ps=3.32
xmcp1_1      x1     fine   x1     vdd  sky130_fd_pr__pfet_01v8 w=1.37 l=0.15 ad=0.3973 as=0.3973 pd=3.32 ps=3.32

* c2: 4 units
xmp_xb2      xb2    c2     vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmn_xb2      xb2    c2     vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp_x2       x2     xb2    vdd    vdd  sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
xmn_x2       x2     xb2    vss    vss  sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xmcp2_0      x2     fine   x2     vdd  sky130_fd_pr__pfet_01v8 w=1.37 l=0.15 ad=0.3973 as=0.3973 pd=3.32 ps=3.32
xmcp2_1      x2     fine   x2     vdd  sky130_fd_pr__pfet_01v8 w=1.37 l=0.15 ad=0.3973 as=0.3973 pd=3.32 ps=3.32
xmcp2_2      x2     fine   x2     vdd  sky130_fd_pr__pfet_01v8 w=1.37 l=0.15 ad=0.3973 as=0.3973 pd=3.32 ps=3.32
xmcp2_3      x2     fine   x2     vdd  sky130_fd_pr__pfet_01v8 w=1.37 l=0.15 ad=0.3973 as=0.3973 pd=3.32 ps=3.32

* c3: 8 units
xmp_xb3      xb3    c3     vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmn_xb3      xb3    c3     vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp_x3       x3     xb3    vdd    vdd  sky130_fd_pr__pfet_01v8 w=6.72 l=0.15 ad=1.949 as=1.949 pd=14.02 ps=14.02
xmn_x3       x3     xb3    vss    vss  sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
xmcp3_0      x3     fine   x3     vdd  sky130_fd_pr__pfet_01v8 w=1.37 l=0.15 ad=0.3973 as=0.3973 pd=3.32 ps=3.32
xmcp3_1      x3     fine   x3     vdd  sky130_fd_pr__pfet_01v8 w=1.37 l=0.15 ad=0.3973 as=0.3973 pd=3.32 ps=3.32
xmcp3_2      x3     fine   x3     vdd  sky130_fd_pr__pfet_01v8 w=1.37 l=0.15 ad=0.3973 as=0.3973 pd=3.32 ps=3.32
xmcp3_3      x3     fine   x3     vdd  sky130_fd_pr__pfet_01v8 w=1.37 l=0.15 ad=0.3973 as=0.3973 pd=3.32 ps=3.32
xmcp3_4      x3     fine   x3     vdd  sky130_fd_pr__pfet_01v8 w=1.37 l=0.15 ad=0.3973 as=0.3973 pd=3.32 ps=3.32
xmcp3_5      x3     fine   x3     vdd  sky130_fd_pr__pfet_01v8 w=1.37 l=0.15 ad=0.3973 as=0.3973 pd=3.32 ps=3.32
xmcp3_6      x3     fine   x3     vdd  sky130_fd_pr__pfet_01v8 w=1.37 l=0.15 ad=0.3973 as=0.3973 pd=3.32 ps=3.32
xmcp3_7      x3     fine   x3     vdd  sky130_fd_pr__pfet_01v8 w=1.37 l=0.15 ad=0.3973 as=0.3973 pd=3.32 ps=3.32

* c4: 16 units
xmp_xb4      xb4    c4     vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmn_xb4      xb4    c4     vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp_x4       x4     xb4    vdd    vdd  sky130_fd_pr__pfet_01v8 w=13.44 l=0.15 ad=3.898 as=3.898 pd=27.46 ps=27.46
xmn_x4       x4     xb4    vss    vss  sky130_fd_pr__nfet_01v8 w=6.72 l=0.15 ad=1.949 as=1.949 pd=14.02 ps=14.02
xmcp4_0      x4     fine   x4     vdd  sky130_fd_pr__pfet_01v8 w=1.37 l=0.15 ad=0.3973 as=0.3973 pd=3.32 ps=3.32
xmcp4_1      x4     fine   x4     vdd  sky130_fd_pr__pfet_01v8 w=1.37 l=0.15 ad=0.3973 as=0.3973 pd=3.32 ps=3.32
xmcp4_2      x4     fine   x4     vdd  sky130_fd_pr__pfet_01v8 w=1.37 l=0.15 ad=0.3973 as=0.3973 pd=3.32 ps=3.32
xmcp4_3      x4     fine   x4     vdd  sky130_fd_pr__pfet_01v8 w=1.37 l=0.15 ad=0.3973 as=0.3973 pd=3.32 ps=3.32
xmcp4_4      x4     fine   x4     vdd  sky130_fd_pr__pfet_01v8 w=1.37 l=0.15 ad=0.3973 as=0.3973 pd=3.32 ps=3.32
xmcp4_5      x4     fine   x4     vdd  sky130_fd_pr__pfet_01v8 w=1.37 l=0.15 ad=0.3973 as=0.3973 pd=3.32 ps=3.32
xmcp4_6      x4     fine   x4     vdd  sky130_fd_pr__pfet_01v8 w=1.37 l=0.15 ad=0.3973 as=0.3973 pd=3.32 ps=3.32
xmcp4_7      x4     fine   x4     vdd  sky130_fd_pr__pfet_01v8 w=1.37 l=0.15 ad=0.3973 as=0.3973 pd=3.32 ps=3.32
xmcp4_8      x4     fine   x4     vdd  sky130_fd_pr__pfet_01v8 w=1.37 l=0.15 ad=0.3973 as=0.3973 pd=3.32 ps=3.32
xmcp4_9      x4     fine   x4     vdd  sky130_fd_pr__pfet_01v8 w=1.37 l=0.15 ad=0.3973 as=0.3973 pd=3.32 ps=3.32
xmcp4_10     x4     fine   x4     vdd  sky130_fd_pr__pfet_01v8 w=1.37 l=0.15 ad=0.3973 as=0.3973 pd=3.32 ps=3.32
xmcp4_11     x4     fine   x4     vdd  sky130_fd_pr__pfet_01v8 w=1.37 l=0.15 ad=0.3973 as=0.3973 pd=3.32 ps=3.32
xmcp4_12     x4     fine   x4     vdd  sky130_fd_pr__pfet_01v8 w=1.37 l=0.15 ad=0.3973 as=0.3973 pd=3.32 ps=3.32
xmcp4_13     x4     fine   x4     vdd  sky130_fd_pr__pfet_01v8 w=1.37 l=0.15 ad=0.3973 as=0.3973 pd=3.32 ps=3.32
xmcp4_14     x4     fine   x4     vdd  sky130_fd_pr__pfet_01v8 w=1.37 l=0.15 ad=0.3973 as=0.3973 pd=3.32 ps=3.32
xmcp4_15     x4     fine   x4     vdd  sky130_fd_pr__pfet_01v8 w=1.37 l=0.15 ad=0.3973 as=0.3973 pd=3.32 ps=3.32

* ------------------------------------------------------------------------------
* Output
* ------------------------------------------------------------------------------
* ob restores the output's polarity. Its switching level sits low (n 1.68
* against p 1.26), so it switches before the fine node's half swing and a set
* unit's slower fine edge adds little to ob's delay: with n 0.84 and p 1.68
* that addition was 7 to 19% of a fine step, least at ff and ss_cold, which
* put a tap at 33.6 fine steps at ss_cold against 30.8 at tt; now -1 to 10%.
* out: two kit flop clock pins and about 20 um of wire (5 fF)
xmp_ob       ob     fine   vdd    vdd  sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xmn_ob       ob     fine   vss    vss  sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xmp_out      out    ob     vdd    vdd  sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xmn_out      out    ob     vss    vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends dtc
