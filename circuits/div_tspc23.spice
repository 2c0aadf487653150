* ==============================================================================
* div_tspc23.spice            TSPC 2/3 divider cell
* ==============================================================================

.subckt div_tspc23 in out modin modout p vdd vss

* Each flip-flop merges its gate into the clocked first stage and gives its
* inverted output (q1b, q2b, mb).
* The clocked PMOS of each first stage sits next to its output (x1, x2, x3)
* and the data PMOS next to vdd. In the other order a data input that falls
* while the clock is high shares the stack's charge onto the output, and on
* fast, hot silicon at high supply the last cell then divided by one.
* Junctions are ad = as = 0.29 w, pd = ps = 2 (w + 0.29). Wire load estimate is
* 2 fF on each internal net and 5 fF on out (not drawn).

* ------------------------------------------------------------------------------
* q1: d = not (q1 or q2) = q1b and q2b
* ------------------------------------------------------------------------------
Xf1pc    x1     in     u1     vdd    sky130_fd_pr__pfet_01v8     w=2    l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xf1pa    u1     q1b    vdd    vdd    sky130_fd_pr__pfet_01v8     w=1.5  l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58
Xf1pb    u1     q2b    vdd    vdd    sky130_fd_pr__pfet_01v8     w=1.5  l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58
Xf1na    x1     q1b    v1     vss    sky130_fd_pr__nfet_01v8     w=1.2  l=0.15 ad=0.35 as=0.35 pd=2.98 ps=2.98
Xf1nb    v1     q2b    vss    vss    sky130_fd_pr__nfet_01v8     w=1.2  l=0.15 ad=0.35 as=0.35 pd=2.98 ps=2.98

Xf1p2    y1     in     vdd    vdd    sky130_fd_pr__pfet_01v8     w=1.5  l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58
Xf1n2    y1     x1     w1     vss    sky130_fd_pr__nfet_01v8     w=1.5  l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58
Xf1c2    w1     in     vss    vss    sky130_fd_pr__nfet_01v8     w=1.5  l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58

Xf1p3    q1b    y1     vdd    vdd    sky130_fd_pr__pfet_01v8     w=2    l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xf1c3    q1b    in     s1     vss    sky130_fd_pr__nfet_01v8     w=1.5  l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58
Xf1n3    s1     y1     vss    vss    sky130_fd_pr__nfet_01v8     w=1.5  l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58

* out drives the next cell's clock or the divider load, up to 20 fF
Xo1n     out    q1b    vss    vss    sky130_fd_pr__nfet_01v8     w=1.5  l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58
Xo1p     out    q1b    vdd    vdd    sky130_fd_pr__pfet_01v8     w=3    l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58

* ------------------------------------------------------------------------------
* q2: d = q1 and m and p
* ------------------------------------------------------------------------------
Xf2pc    x2     in     u2     vdd    sky130_fd_pr__pfet_01v8     w=2    l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xf2pa    u2     out    vdd    vdd    sky130_fd_pr__pfet_01v8     w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xf2pb    u2     modout vdd    vdd    sky130_fd_pr__pfet_01v8     w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xf2pp    u2     p      vdd    vdd    sky130_fd_pr__pfet_01v8     w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xf2na    x2     out    v2a    vss    sky130_fd_pr__nfet_01v8     w=1.5  l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58
Xf2nb    v2a    modout v2b    vss    sky130_fd_pr__nfet_01v8     w=1.5  l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58
Xf2np    v2b    p      vss    vss    sky130_fd_pr__nfet_01v8     w=1.5  l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58

Xf2p2    y2     in     vdd    vdd    sky130_fd_pr__pfet_01v8     w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xf2n2    y2     x2     w2     vss    sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xf2c2    w2     in     vss    vss    sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

Xf2p3    q2b    y2     vdd    vdd    sky130_fd_pr__pfet_01v8     w=1.5  l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58
Xf2c3    q2b    in     s2     vss    sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xf2n3    s2     y2     vss    vss    sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ------------------------------------------------------------------------------
* m: d = modin and q1b and q2b
* ------------------------------------------------------------------------------
Xf3pc    x3     in     u3     vdd    sky130_fd_pr__pfet_01v8     w=2    l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xf3pa    u3     modin  vdd    vdd    sky130_fd_pr__pfet_01v8     w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xf3pb    u3     q1b    vdd    vdd    sky130_fd_pr__pfet_01v8     w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xf3pq    u3     q2b    vdd    vdd    sky130_fd_pr__pfet_01v8     w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xf3na    x3     modin  v3a    vss    sky130_fd_pr__nfet_01v8     w=1.5  l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58
Xf3nb    v3a    q1b    v3b    vss    sky130_fd_pr__nfet_01v8     w=1.5  l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58
Xf3nq    v3b    q2b    vss    vss    sky130_fd_pr__nfet_01v8     w=1.5  l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58

Xf3p2    y3     in     vdd    vdd    sky130_fd_pr__pfet_01v8     w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xf3n2    y3     x3     w3     vss    sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xf3c2    w3     in     vss    vss    sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

Xf3p3    mb     y3     vdd    vdd    sky130_fd_pr__pfet_01v8     w=1.5  l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58
Xf3c3    mb     in     s3     vss    sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xf3n3    s3     y3     vss    vss    sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* modout drives the previous cell's modin and this cell's q2 gate
Xo3n     modout mb     vss    vss    sky130_fd_pr__nfet_01v8     w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
Xo3p     modout mb     vdd    vdd    sky130_fd_pr__pfet_01v8     w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94

.ends div_tspc23
