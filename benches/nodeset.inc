* Javlo channel .nodeset from the level budget (DR-5), at typ; levels that follow the supply are written from
* {vdd}. Node names are the leaves' ports at the channel level (xch.NET) and, for the csa's DC loop, its inner
* nodes. Each bench prints the levels it relies on, so a wrong operating point shows in its figures.
.nodeset v(in)={vdd-0.563} v(xch.csa_out)={vdd-0.407} v(xch.xcsa.n1)={vdd-0.166} v(xch.xcsa.nc)=0.271
.nodeset v(xch.xcsa.g4)=0.498 v(xch.xcsa.nbd)=0.361 v(xch.xcsa.nbf)=0.360 v(xch.xcsa.nt)=0.108
.nodeset v(xch.xcsa.ta)={vdd-0.544} v(xch.xcsa.pa)={vdd-0.190} v(xch.xcsa.tb)={vdd-0.499} v(xch.xcsa.pb1)={vdd-0.210}
.nodeset v(xch.xcsa.pb2)={vdd-0.211} v(xch.xcsa.nb)=0.122 v(xch.xcsa.nbc)=0.261 v(xch.xcsa.nbo)=0.126
.nodeset v(xch.xcsa.vint)={vdd-0.443} v(xch.xcsa.xv)={vdd-0.116} v(xch.xcsa.nd)=0.116 v(xch.xcsa.vcs)={vdd-0.601}
.nodeset v(xch.xcsa.nq)=0.184 v(xch.xcsa.vcb)=0.134
.nodeset v(xch.vbp)={vdd-0.428} v(xch.vbn)=0.278 v(xch.vcasn)=0.531 v(xch.vcasp)={vdd-0.601}
.nodeset v(xch.vref)=0.130 v(xch.vrefc)={vdd-0.408} v(xch.vcl)=0.330
.nodeset v(xch.sh_out)=0.1295 v(xch.sh_in)=0.2855 v(xch.xsh.shx)=0.450 v(xch.xsh.nc)=0.226
.nodeset v(xch.xblr.tail)=0.524 v(xch.xblr.d7)=0.294 v(xch.xblr.vs)=0.518
.nodeset v(xch.vth_ch)=0.2875 v(disc)=0
