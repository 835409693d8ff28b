comparator input-referred noise

* SUPPLIES
vsupply supply 0 {vdd}
rsupply supply vdd 1
vvref vref_source 0 {vref}
rvref vref_source vref 10
vhost host 0 {vdd}

* BIAS
* sar_bias itself from a host PMOS mirror, not a diode stand-in, so that vbp carries the
* impedance and noise of the real mirror chain into the four tail units
ihost hostgate 0 1u
xhostdiode hostgate hostgate host host sg13_lv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xhostmirror ibias hostgate host host sg13_lv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
vbiasen biasen_source 0 {vdd}
vfastb fastb_source 0 {vdd}
rbiasen biasen_source biasen 200
rbiasenb 0 biasenb 200
rfast 0 fast 200
rfastb fastb_source fastb 200
xbias ibias vbp vcm biasen biasenb fast fastb vref vdd 0 sar_bias

* CLOCK
* low at the operating point, so .dc and .noise see the latch in reset; one rise for the transient
vclock clocksource 0 pulse(0 {vdd} 2n 0.5n 0.5n 20n 40n)
rclock clocksource clk 50

* TOP PLATES
* The plates float during the bit cycles, so their capacitance is the source impedance. The
* 1 GOhm only holds the operating point at 0.45 V. It is noiseless, because its own noise
* would be the plates' kT/C, which the converter model draws at sampling.
vcm cm 0 0.45
vdiff diff 0 dc 0 ac 1
etopp topp_source cm diff 0 0.5
etopn topn_source cm diff 0 -0.5
rtopp topp_source topp 1g noisy=0
rtopn topn_source topn 1g noisy=0
ctopp topp 0 5.3p
ctopn topn 0 5.3p

* COMPARATOR AS IN THE CONVERTER
xpreamp topn topp prep pren vbp biasen vdd 0 sar_preamp
xlatch prep pren clk comp vdd 0 sar_latch
ccomp comp 0 15f

* LATCH INPUT PAIR REPLICA
* The latch term reads gm and sid from copies of xinputp and xinputn placed here, because a drawn
* latch is simulated from its extraction, where devices are renumbered. Ideal sources give each
* copy the terminal voltages of its original, so the copies load nothing. Once the latch is
* drawn, its layout must label midp, midn, tail, latp and latn, which this deck reads by name.
egatep replica_gatep 0 prep 0 1
egaten replica_gaten 0 pren 0 1
edrainp replica_drainp 0 xlatch.midp 0 1
edrainn replica_drainn 0 xlatch.midn 0 1
etail replica_tail 0 xlatch.tail 0 1
xreplicap replica_drainp replica_gatep replica_tail 0 sg13_lv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ sizes copied from xinputp in sar_latch
xreplican replica_drainn replica_gaten replica_tail 0 sg13_lv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ sizes copied from xinputn in sar_latch

.control
* KLU breaks .noise
option sparse
set failed = 0

* DC GAIN
dc vdiff -1m 1m 1m
let gain = (v(prep)[2]-v(pren)[2]-v(prep)[0]+v(pren)[0])/(v(topn)[2]-v(topp)[2]-v(topn)[0]+v(topp)[0])
set gain = $&gain
if gain gt 1
  echo "gain = $gain"
else
  echo "Error: no preamp gain ($gain)"
  set failed = 1
end

* PREAMP NOISE
* From 10 Hz, below the 49 Hz bin of a 4096-sample record, to 10 GHz, far past the preamp and
* the latch's own bandwidth. Dividing the whole output noise by the DC gain is what a settled
* decision sees.
set band_low_hz = 10
set band_high_hz = 10e9
noise v(prep,pren) vdiff dec 20 $band_low_hz $band_high_hz
let output_noise_uv = 1e6*onoise_total
if output_noise_uv gt 1
  let preamp_uv = output_noise_uv/$gain
  set preamp_uv = $&preamp_uv
  echo "band_low_hz = $band_low_hz"
  echo "band_high_hz = $band_high_hz"
  echo "output_noise_uv = $&output_noise_uv"
  echo "preamp_uv = $&preamp_uv"
else
  echo "Error: .noise gave no output noise ($&output_noise_uv uV)"
  set failed = 1
end

* LATCH NOISE
* The latch input pair's thermal noise and its signal are both integrated from the clock rise
* until latp and latn start to fall, from the kit's gm and white-noise opvars of the replica
* along a transient. The window ends early, before the pair has integrated all its signal, and
* the result is doubled in power to cover the reset kT/C of the inner nodes and the
* cross-coupled pairs. A 0.1 mV input keeps the decision near balance.
alter vdiff dc=0.1m
save v(vdd) v(clk) v(xlatch.latp) v(xlatch.latn) v(xlatch.midp) v(xlatch.midn) v(xlatch.tail)
+ @n.xreplicap.nsg13_lv_nmos[gm] @n.xreplican.nsg13_lv_nmos[gm]
+ @n.xreplicap.nsg13_lv_nmos[sid] @n.xreplican.nsg13_lv_nmos[sid]
tran 2p 6n 0 2p

* REPLICA TERMINALS
* A copied net that the latch netlist lacks becomes a new node, which the rshunt option holds
* at 0 V, and the replica would then run on wrong voltages without an error. In reset, midp and
* midn sit at VDD and tail well above ground, so each is checked at the operating point.
let reset_high = 0.9*v(vdd)[0]
let reset_low = 0.1*v(vdd)[0]
let midp_reset = v(xlatch.midp)[0]
let midn_reset = v(xlatch.midn)[0]
let tail_reset = v(xlatch.tail)[0]
set terminals = 1
if midp_reset lt reset_high | midn_reset lt reset_high | tail_reset lt reset_low
  echo "Error: replica terminals off the latch (midp $&midp_reset V, midn $&midn_reset V, tail $&tail_reset V in reset)"
  set terminals = 0
end

let gm = (@n.xreplicap.nsg13_lv_nmos[gm]+@n.xreplican.nsg13_lv_nmos[gm])/2
let sid = (@n.xreplicap.nsg13_lv_nmos[sid]+@n.xreplican.nsg13_lv_nmos[sid])/2
let latch = (v(xlatch.latp)+v(xlatch.latn))/2
let clock_start = 0.1*v(vdd)[0]
let latch_start = 0.9*latch[0]
let tstart = -1
let tend = -1
meas tran tstart when v(clk)=$&clock_start rise=1
meas tran tend when latch=$&latch_start fall=1 from=$&tstart
let gm_integral = 0
let sid_integral = 0
if tstart gt 0 & tend gt tstart
  meas tran gm_integral integ gm from=$&tstart to=$&tend
  meas tran sid_integral integ sid from=$&tstart to=$&tend
end
if gm_integral gt 0 & sid_integral gt 0 & $terminals eq 1
  let latch_window_ps = 1e12*(tend-tstart)
  let latch_input_uv = 1e6*sqrt(2*sid_integral/gm_integral^2)
  let latch_uv = latch_input_uv/$gain
  set latch_uv = $&latch_uv
  echo "latch_window_ps = $&latch_window_ps"
  echo "latch_input_uv = $&latch_input_uv"
  echo "latch_uv = $&latch_uv"
else
  if $terminals eq 1
    echo "Error: no latch window or noise (from $&tstart to $&tend s)"
  end
  set failed = 1
end

* INPUT-REFERRED TOTAL
if $failed eq 0
  let noise_uv = sqrt($preamp_uv^2+$latch_uv^2)
  echo "noise_uv = $&noise_uv"
end
.endc

.end
