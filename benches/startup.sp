* startup: the bias cell powered up from zero by a 10 us and a 10 ms VDD ramp
* The corner header and the netlisted bias leaf are prepended by the sign-off tool.
* Every node starts discharged (uic, this bench alone). Figures: the bias cell's supply
* current 100 us after each ramp ends, and the vref and vrefc levels it reached; ibias_ratio, the current
* 100 us after the 10 ms ramp over the bias cell's current at the operating point of the same corner (.op
* from the working point's nodesets, its supply at full VDD: the locked row bias_startup).
.param tramp=10u
* dc {vdd} serves the .op (full supply); the uic transients follow the ramp from 0
vsup vdd 0 dc {vdd} pwl(0 0 {tramp} {vdd})
* ammeter: the bias cell's own supply current
vmb vdd vddb 0
xb vbp vbn vcasp vcasn vref vrefc vcl vddb 0 bias
* the channel's loads on the bias outputs: one reference mirror each side and gate capacitance
xln dln vbn 0 0 sg13_lv_nmos w=2u l=2u ng=1
vln vdd dln 0
xlp dlp vbp vdd vdd sg13_lv_pmos w=4u l=2u ng=1
vlp dlp 0 0
cgn vbn 0 2p
cgp vbp vdd 2p
cgcn vcasn 0 1p
cgcp vcasp vdd 1p
cgr vref 0 1p
cgc vrefc 0 1p
cgl vcl 0 1p
.options method=gear reltol=1e-4
* the working point, for the .op alone (a uic transient ignores nodesets): the core's gates from the level budget
.nodeset v(xb.pg)={vdd-0.43} v(xb.ng)=0.28 v(xb.su)=0
.control
set noaskquit
* the operating point at full VDD: the bias cell's supply current there is the reference of ibias_ratio
alterparam tramp=10u
reset
op
let ibias_op_ua = i(vmb)*1e6
echo "ibias_op_ua = $&ibias_op_ua"
* kept as a control variable: the vector goes with the .op's plot
set ibias_op = "$&ibias_op_ua"
destroy all
tran 50n 130u uic
meas tran ib10 find i(vmb) at=110u
meas tran ir10 find v(vref) at=110u
let ibias_10us_ua = ib10*1e6
let vref_10us_v = ir10
echo "ibias_10us_ua = $&ibias_10us_ua"
echo "vref_10us_v = $&vref_10us_v"
alterparam tramp=10m
reset
tran 5u 10.12m uic
meas tran ib10m find i(vmb) at=10.1m
meas tran vr10m find v(vref) at=10.1m
meas tran vc10m find v(vrefc) at=10.1m
let ibias_10ms_ua = ib10m*1e6
let vref_10ms_v = vr10m
let vrefc_10ms_v = vc10m
echo "ibias_10ms_ua = $&ibias_10ms_ua"
echo "vref_10ms_v = $&vref_10ms_v"
echo "vrefc_10ms_v = $&vrefc_10ms_v"
let ibias_ratio = ibias_10ms_ua/$ibias_op
echo "ibias_ratio = $&ibias_ratio"
.endc
.end
