** capbank_4: capacitance of each unit of the capacitor bank, wiring included
* Each top plate in turn is driven by a 1 V AC source at 1 MHz while the other top plates and
* the bottom plate sit at AC ground, so the current also takes in the unit's wiring to its
* neighbours, to the bottom plate and to the substrate. An AC point is used rather than a
* ramp because the bank is linear: one point gives C = Im(I) / (2 pi f) with no integration
* error, and at 1 MHz the plate's series resistance moves the result by far under 1 ppm.

vss vss 0 0
vc0 c0 vss dc 0 ac 0
vc1 c1 vss dc 0 ac 0
vc2 c2 vss dc 0 ac 0
vc3 c3 vss dc 0 ac 0
vbot bot vss 0
xdut c0 c1 c2 c3 bot capbank_4

.control
set num_threads=1
let drive = 1e6

* Drive one top plate at a time and print its capacitance in fF
foreach unit 0 1 2 3
  alter vc$unit acmag = 1
  ac lin 1 $&drive $&drive
  let capacitance = imag(-i(vc$unit)) / (2 * pi * drive) * 1e15
  echo "unit $unit"
  print capacitance
  alter vc$unit acmag = 0
end
.endc

.end
