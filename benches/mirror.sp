** mirror_1x4: output over input current of the 1:4 mirror with equal drain voltages
* A 20 uA reference sets the 2/0.5 um unit about 0.2 V above threshold at mos_tt (in_v near
* 0.46 V), a usual point for a mirror: clear of weak inversion, with headroom to spare. The
* output is held at the voltage of in by a follower, so channel-length modulation adds no
* error and the figure is the mirror's own.

vdd vdd 0 {vdd}
vss vss 0 0
iref vdd nref 20u
vsense_in nref in 0
efollow nout vss in vss 1
vsense_out nout out 0
xdut in out vss mirror_1x4

.control
set num_threads=1
op

* Print both currents, each into its own port
let in_ua = i(vsense_in) * 1e6
let out_ua = i(vsense_out) * 1e6
let in_v = v(in)
let out_v = v(out)
print in_ua out_ua in_v out_v
.endc

.end
