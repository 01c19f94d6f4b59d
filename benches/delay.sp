** delay_line: delay against code, and a three-pulse train at the middle code
* The reference branch stands in for the bias block: four unit devices carrying four unit
* currents set vbn (unit current and count from design/uwb_tx/sizes.toml).

vdd vdd 0 {vdd}
vss vss 0 0
iref vdd vbn 30.416u
xref vbn vbn vss vss sg13_lv_nmos w=2u l=2u ng=1
vpd pd 0 0

* One rising and one falling edge per code, 20 ps transitions; sources of unit swing
* scaled to the supply, because the control block cannot read the supply parameter
vin nin 0 pwl(0 0 50p 0 70p 1 500p 1 520p 0)
ein in vss nin 0 {vdd}
vk0 k0 0 0
vk1 k1 0 0
vk2 k2 0 0
vk3 k3 0 0
ec0 c0 vss k0 0 {vdd}
ec1 c1 vss k1 0 {vdd}
ec2 c2 vss k2 0 {vdd}
ec3 c3 vss k3 0 {vdd}
xdut in out c0 c1 c2 c3 pd vbn vdd vss delay_line

* Load of the next stage's input
cload out vss 3f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set appendwrite

* Start each code from its own operating point, as a held code is
let code = 0
while code < 16
  alter vk0 dc = code % 2
  alter vk1 dc = floor(code / 2) % 2
  alter vk2 dc = floor(code / 4) % 2
  alter vk3 dc = floor(code / 8) % 2
  tran 1p 900p 0 5p
  wrdata delay_wave.txt v(in) v(out)
  let code = code + 1
end

* Three 100 ps pulses at T = 250 ps, middle code
alter vk0 dc = 0
alter vk1 dc = 0
alter vk2 dc = 0
alter vk3 dc = 1
alter @vin[pwl] = [ 0 0 50p 0 70p 1 150p 1 170p 0 300p 0 320p 1 400p 1 420p 0 550p 0 570p 1 650p 1 670p 0 ]
tran 1p 1000p 0 5p
wrdata delay_wave.txt v(in) v(out)
.endc

.end
