* ==============================================================================
* settle_models.spice       Behavioural oscillator and divider, settling run
* ==============================================================================
* The oscillator and divider of the settling run are one phase integrator. Its
* node cycles counts oscillator periods as volts, and div rises when the count
* passes the edge count that the divider's logic model (rtl/sim/settle_loop.sv)
* drives on r0 to r13. The run never steps at the oscillator's cycle.

.subckt settle_oscillator vtune hold r0 r1 r2 r3 r4 r5 r6 r7 r8 r9 r10 r11 r12 r13 div vss
+ params: vlock=0.9 f0=2.95e9 k1=60e6 k2=0 low=-0.15 high=0.15 cvar=0.4p delay=150p tau=20p vhigh=1.8

* varactor load on vtune
* An ideal capacitor of the value measured on vco_varactor under the fitted
* swing, since the oscillator is a model here.
cvar    vtune vss {cvar}

* frequency in GHz
* A quadratic about the lock voltage, exact through the three fitted points
* (low to high about it), and on its end tangents beyond them.
bdev    dev vss v = v(vtune) - {vlock}
bclip   clip vss v = min(max(v(dev), {low}), {high})
bfreq   freq vss v = ({f0} + {k1}*v(dev) + {k2}*v(clip)*(2*v(dev) - v(clip)))/1e9

* phase integrator, one volt a cycle: 1 mA a GHz into 1 pF
* The leak of 1e15 Ohm keeps the node's row regular and loses under 1e-5 of a
* cycle over the run. The deck starts the node at 0 V by .ic.
bcycle  vss cycles i = 1e-3*v(freq)
ccycle  cycles vss 1p
rcycle  cycles vss 1e15

* edge count from the logic model's bits
bcount  count vss v = (1*v(r0) + 2*v(r1) + 4*v(r2) + 8*v(r3) + 16*v(r4) + 32*v(r5)
+                 + 64*v(r6) + 128*v(r7) + 256*v(r8) + 512*v(r9) + 1024*v(r10)
+                 + 2048*v(r11) + 4096*v(r12) + 8192*v(r13))/{vhigh}

* divider output
* The rising edge crosses vhigh/2 delay after the cycle count passes the edge
* count, with a tanh edge of time constant tau (10 to 90% in 2.2 tau). hold
* keeps div high once the logic model has raised the edge count. div is
* driven stiffly, since delay and tau are read on the transistor divider at its
* bench load. The 1 GHz floor only guards Newton's first guesses.
brise   rise vss v = 0.5*(1 + tanh(((v(cycles) - v(count))/(1e9*max(v(freq), 1)) - {delay})/{tau}))
bdiv    div vss v = {vhigh}*(1 - (1 - v(rise))*(1 - v(hold)/{vhigh}))

.ends settle_oscillator
