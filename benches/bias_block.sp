bias block bench: the bias cell alone, the current its vbp and vbn set in a reference-sized load
* The corner header (models, .temp, .param vdd) and the bias cell (its extraction once drawn) are prepended
* by the sign-off tool.
* Loads as the channel's mirrors see the bias: a 4u/2u PMOS (the vbp reference's size: the shaper's Mld, the
* trimdac's and blr's units follow it) with its gate on vbp and its source at vdd, and a 2u/2u NMOS (the vbn
* reference's size: the shaper's Msk, the comparator's MH) with its gate on vbn and its source at vss, each
* into a fixed drain at vdd/2. Gate loads and filter loads as in the startup bench.
* Figures: ibp_ua (current of the vbp load, uA), ibn_ua (of the vbn load), ibias_ua (the cell's own supply
* current), and the levels vref_v, vcl_v, vcasn_v, vrefc_v, vcasp_v at the operating point.

vsup  vdd 0 {vdd}
* ammeter: the bias cell's own supply current
vmb   vdd vddb 0
xb    vbp vbn vcasp vcasn vref vrefc vcl vddb 0 bias
* the reference-sized loads, drains held at vdd/2 through ammeters
xlp   dlp vbp vdd vdd sg13_lv_pmos w=4u l=2u ng=1 m=1
vlp   dlp mid 0
xln   dln vbn 0 0 sg13_lv_nmos w=2u l=2u ng=1 m=1
vln   mid dln 0
vmid  mid 0 {vdd/2}
* gate capacitance of the channel's mirrors
cgn   vbn 0 2p
cgp   vbp vdd 2p
cgcn  vcasn 0 1p
cgcp  vcasp vdd 1p
cgr   vref 0 1p
cgc   vrefc 0 1p
cgl   vcl 0 1p
* the working point: the core's gates from the level budget (the start-up is not under test here)
.nodeset v(xb.pg)={vdd-0.43} v(xb.ng)=0.28 v(xb.su)=0
.options method=gear reltol=1e-4

.control
set noaskquit
op
let ibp_ua = i(vlp)*1e6
let ibn_ua = i(vln)*1e6
let ibias_ua = i(vmb)*1e6
let vref_v = v(vref)
let vcl_v = v(vcl)
let vcasn_v = v(vcasn)
let vrefc_v = v(vrefc)
let vcasp_v = v(vcasp)
print ibp_ua
print ibn_ua
print ibias_ua
print vref_v
print vcl_v
print vcasn_v
print vrefc_v
print vcasp_v
.endc
.end
