* javlo_typ: the Javlo channel model (model/javlo_channel.va) at the typical corner.
* PROVISIONAL: the model's own default values (hand-set starting points), not yet a fit. `make model-params` will
* write this file from the model bench's fit at typ, with the run it came from.
* Instance (ports as the transistor channel, then the observable nodes):
*   nch in cal vth t4 t3 t2 t1 t0 disc vdd vss csa_out sh_out vth_ch vref javlo_typ
* Load build/model/javlo_channel.osdi first (ngspice: pre_osdi in .spiceinit, or [spice] osdi under signoff).
.model javlo_typ javlo_channel
