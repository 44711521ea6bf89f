* supplies, held for the operating point and ramped from 0 V for the start-up run
vdd vdd 0 dc {vdd_v} pwl(0 0 {ramp_s} {vdd_v})
vcc vcc 0 dc {vcc_v} pwl(0 0 {ramp_s} {vcc_v})

* lv copy of the reference, sunk by a degenerated nmos pair
xp3 nrm gp vdd vdd sg13_lv_pmos w=10u l=2u m={k_pmos}
vir nrm nr dc 0
xnd nr nr nsd 0 sg13_lv_nmos w=90u l=6u
xno nshm nr nso 0 sg13_lv_nmos w=90u l=6u

* the npn shields with their bases at vdd keep vcc off the lv drains
xqs nh vdd nsh 0 npn13G2 Nx=4
xqs2 nh vdd nsh 0 npn13G2 Nx=4
vim nsh nshm dc 0

* hv pmos mirror from vcc: cascoded into the ce mirror, plain into the cb generator for its headroom; the
* cascode sits on its own source, so that its drain stays within VDB_MAX of its bulk
xhd nh nh vcc vcc sg13_hv_pmos w=200u l=1u
xh1 nk nh vcc vcc sg13_hv_pmos w=200u l=1u m={k_hv}
xh1c nxm ncas nk nk sg13_hv_pmos w=200u l=1u m={k_hv}
vix nxm bias_ce dc 0
xh2 bias_cb nh vcc vcc sg13_hv_pmos w=200u l=1u m={k_hv}

* the cascode's gate from vcc, on with vdd at 0 V too
xhc1 nc1 nc1 vcc vcc sg13_hv_pmos w=50u l=1u
xhc2 ncas ncas nc1 nc1 sg13_hv_pmos w=50u l=1u

* ce mirror reference unit, its base behind the ce feed's replica
xqr bias_ce nbr er 0 npn13G2 Nx=1
xcx bias_ce 0 cap_cmim w=30u l=30u

* cb base generator: the ce's vbe and ballast drop, the cb's vbe and vr; a pull-up from vcc through xrpu and
* a diode holds it with vdd at 0 V
xqg2 nq2 nq2 nm 0 npn13G2 Nx=1
xqg1 nm nm eg 0 npn13G2 Nx=1
xqpu npu npu nq2 0 npn13G2 Nx=1

* a start for the operating point, which fails to converge at fast_cold and 27 C without one; the ramp of
* the start-up runs needs none, and with it their first point misses dynamic gmin stepping at fast_cold and 27 C
.if (startup_run == 0)
.nodeset v(bias_ce)=1.2 v(bias_cb)=2.1 v(nh)=1.9 v(nr)=0.35
.endif
