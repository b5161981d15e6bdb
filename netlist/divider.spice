* ============================================================================
* divider.spice : trimmed feedback divider for one output
* ============================================================================
.subckt divider vout vss trim0 trim1 trim2 vfb params: ratio=0.33333

* ----------------------------------------------------------------------------
* String values
* ----------------------------------------------------------------------------
* 160 kOhm below vfb at code 4, so 2.5 uA at the nominal output. A trim
* unit of 0.5 % / (1 - ratio) of that moves the regulated output by 0.5 %.
.param rbot  = 160k
.param rtop  = {rbot*(1/ratio - 1)}
.param runit = {0.00503*rbot/(1 - ratio)}
.param rfix  = {rbot - 3*runit}
* rppd length for a resistance: 508 Ohm/um at 0.5 um, 257 Ohm/um at 1 um,
* less the two heads
.param lnarrow = 507.8
.param lwide   = 256.9

* ----------------------------------------------------------------------------
* String
* ----------------------------------------------------------------------------
xrt   vout  vfb   vss   rppd w=0.5u l={(rtop-140)/lnarrow*1u}    b=0
xrf   vfb   n3    vss   rppd w=0.5u l={(rfix-140)/lnarrow*1u}    b=0
* trim segments at the foot, where the switches see at most 25 mV
xr0   n3    n2    vss   rppd w=1u   l={(runit-70)/lwide*1u}      b=0
xr1   n2    n1    vss   rppd w=1u   l={(2*runit-70)/lwide*1u}    b=0
xr2   n1    vss   vss   rppd w=1u   l={(4*runit-70)/lwide*1u}    b=0

* ----------------------------------------------------------------------------
* Trim switches
* ----------------------------------------------------------------------------
* 60 Ohm on, 5 % of a trim unit
xs0   n3    trim0 n2    vss   sg13_hv_nmos w=40u l=0.45u ng=4 m=1
xs1   n2    trim1 n1    vss   sg13_hv_nmos w=40u l=0.45u ng=4 m=1
xs2   n1    trim2 vss   vss   sg13_hv_nmos w=40u l=0.45u ng=4 m=1

* ----------------------------------------------------------------------------
* Wire loads
* ----------------------------------------------------------------------------
xc1   vfb   vss   cparasitic c=5f
xc2   n3    vss   cparasitic c=10f
.ends divider
