* ==============================================================================
* coil_pi.spice            Pi model of the 2.19 nH tank coil
* ==============================================================================
* The kit has no inductor, so the L, R and C of this model are the only passives
* in the IP that are not kit devices. Series R sets Q = coil_q at 3 GHz.
.subckt coil_pi p n

* series branch
l1      p  mid   2.19n
r1      mid n    {6.2832*3e9*2.19n/coil_q}

* oxide and substrate at each end
cox_p   p  sub_p 45f
rsub_p  sub_p 0  500
cox_n   n  sub_n 45f
rsub_n  sub_n 0  500

.ends coil_pi
