csa block bench: charge gain at csa_out for 1 fC into in with 38 pF of detector, ideal bias stand-ins
* The corner header (models, .temp, .param vdd) and the csa cell (its extraction once drawn) are prepended by the
* sign-off tool.
* Bias stand-ins as the bias cell makes them (xschem/bias.sch), each fed by an ideal current I_u = 1 uA:
*   vbp   from a PMOS reference 4u/2u carrying 1 uA (the csa's MBP, MGP, MTP then carry 1 uA each);
*   vcasp from a PMOS diode 8u/2u under an rppd of 311.1 um (RCP) carrying 1 uA, as the bias's MPR and RCP;
*   vrefc across an rppd of 690.6 um (RX) from vdd carrying 1.14 uA: vdd - 0.41 V at typ, moving with the
*         resistor corner as the bias's vrefc does.
* vbn and vcasn are not used by the csa (tied to 0.3 V and 0.5 V). Both references get 2 pF, as the bias's
* 36.51 um cmims give them.
* Detector: 38 pF from in to ground (19 pF back plane, 2 x 9.5 pF neighbours), cal at ground, as the channel's
* fixture (benches/fixture.inc). Charge: a 10 ns current pulse of area q into in at 2 us, as the fixture's.
* Figures: gain_mv_fc (csa_out's baseline at 1.95 us less its minimum over 2-4 us, for q_fc = 1), rise_ns (10-90 % of
* the step), a0 (csa_out's step over in's, 2 us after the charge: the amplifier's low-frequency gain with the
* DC loops' slow paths still open), base_mv (csa_out - vrefc at the .op), in_v (in at the .op).

.param q_fc=1 iu=1u

vdd   vdd 0 {vdd}
vss   vss 0 0
vcal  cal 0 0
vbn   vbn 0 0.3
vcasn vcasn 0 0.5

* bias stand-ins
ibp   vbp 0 {iu}
xmbp  vbp vbp vdd vdd sg13_lv_pmos w=4u l=2u ng=1 m=1
xrcp  vdd xcp vss rppd w=0.5e-6 l=311.1e-6 m=1 b=0
xmpr  vcasp vcasp xcp vdd sg13_lv_pmos w=8u l=2u ng=1 m=1
icp   vcasp 0 {iu}
ccp   vcasp vdd 2p
xrx   vdd vrefc vss rppd w=0.5e-6 l=690.6e-6 m=1 b=0
irc   vrefc 0 {1.14*iu}
crc   vrefc vdd 2p

* detector and charge
cback in 0 19p
cnb1  in 0 9.5p
cnb2  in 0 9.5p
iq 0 in dc 0 pulse(0 {q_fc*1f/10n} 2u 1n 1n 9n 1)

xdut in csa_out cal vbn vbp vcasn vcasp vrefc vdd vss csa

* the level budget's operating point (benches/nodeset.inc)
.nodeset v(in)={vdd-0.563} v(csa_out)={vdd-0.407} v(xdut.n1)={vdd-0.166} v(xdut.nc)=0.271
.nodeset v(xdut.g4)=0.498 v(xdut.nbd)=0.361 v(xdut.nbf)=0.360 v(xdut.nt)=0.108
.nodeset v(xdut.ta)={vdd-0.544} v(xdut.pa)={vdd-0.190} v(xdut.tb)={vdd-0.499} v(xdut.pb1)={vdd-0.210}
.nodeset v(xdut.pb2)={vdd-0.211} v(xdut.nb)=0.122 v(xdut.nbc)=0.261 v(xdut.nbo)=0.126
.nodeset v(xdut.vint)={vdd-0.443} v(xdut.xv)={vdd-0.116} v(xdut.nd)=0.116 v(xdut.vcs)={vdd-0.601}
.nodeset v(xdut.nq)=0.184 v(xdut.vcb)=0.134 v(vbp)={vdd-0.428} v(vcasp)={vdd-0.601} v(vrefc)={vdd-0.408}
.options method=gear reltol=1e-4

.control
save csa_out in vrefc
op
let base_mv = 1000*(v(csa_out) - v(vrefc))
let in_v = v(in)
print base_mv
print in_v
tran 2n 4u 0 10n
meas tran vb find v(csa_out) at=1.95u
meas tran ib find v(in) at=1.95u
meas tran ie find v(in) at=4u
meas tran ve find v(csa_out) at=4u
meas tran vmin min v(csa_out) from=2u to=4u
let gain_mv_fc = 1000*(vb - vmin)
let v10 = vb - 0.1*(vb - vmin)
let v90 = vb - 0.9*(vb - vmin)
meas tran t10 when v(csa_out)=v10 fall=1 from=2u
meas tran t90 when v(csa_out)=v90 fall=1 from=2u
let rise_ns = (t90 - t10)*1e9
print gain_mv_fc
print rise_ns
let a0 = (vb - ve)/(ie - ib)
print a0
wrdata csa_block csa_out in
.endc
.end
