** pair_w4_f8: input offset of the differential pair with both drains held at one voltage
* A 200 uA tail gives each 32/0.3 um side 100 uA, in moderate inversion (gm/ID near 17 /V, the
* slope of this sweep at mos_tt), as an amplifier's input pair is usually biased. The common
* mode of 0.6 vdd leaves the tail about 0.3 V for a real tail device, and the drains sit at
* 0.75 vdd, where a PMOS load would hold them.

vdd vdd 0 {vdd}
vss vss 0 0
vcm cm vss {0.6*vdd}
vda da vss {0.75*vdd}
vdb db vss {0.75*vdd}
itail tail vss 200u
xdut da db ga gb tail vss pair_w4_f8

* Split the gate difference about the common mode
vdiff diff vss 0
ega ga cm diff vss 0.5
egb gb cm diff vss -0.5

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* Sweep the gate difference in 50 uV steps, well past any offset that mismatch gives. The
* offset is where the drain currents cross. A loop that nulls the drain difference is not
* used because it can settle on a false point with the gates tens of volts apart.
dc vdiff -30m 30m 50u
wrdata pair_sweep.txt v(ga) v(gb) i(vda) i(vdb)
.endc

.end
