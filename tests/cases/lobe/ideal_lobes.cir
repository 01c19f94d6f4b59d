* Ideal lobes for the lobe measure hand check

* Strobe through half the supply at 30 ps, still high when each run ends
vdata data 0 pwl(0 0 20p 0 40p 1.2 2520p 1.2 2540p 0)

* Copy 1: PMOS lobe 340 to 440 ps, NMOS lobe 465 to 569 ps, each edge 20 ps
vlp1 lp1 0 pwl(0 0 330p 0 350p 1.2 430p 1.2 450p 0)
vln1 ln1 0 pwl(0 0 455p 0 475p 1.2 559p 1.2 579p 0)

* Copy 2: PMOS lobe 100 ps wide, NMOS lobe 99 ps wide, both 2 ps later
vlp2 lp2 0 pwl(0 0 332p 0 352p 1.2 432p 1.2 452p 0)
vln2 ln2 0 pwl(0 0 457p 0 477p 1.2 560p 1.2 580p 0)

* Copy 3: PMOS lobe 107 ps wide, NMOS lobe rising 18 ps after it falls, each edge 40 ps
vlp3 lp3 0 pwl(0 0 320p 0 360p 1.2 427p 1.2 467p 0)
vln3 ln3 0 pwl(0 0 445p 0 485p 1.2 549p 1.2 589p 0)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set appendwrite

* Write the sample flag, the trim and the picks as the bench logs them
echo "sample 0"
echo "ladder 0.7142857 0.0307220"
echo "target 2.9628e-10"
echo "nominal 2.9636e-10"
echo "trial 8 3.0555e-10"
echo "trial 9 2.9842e-10"
echo "trial 10 2.9170e-10"
echo "chosen 9"
echo "picked 0 0"

* Visit the codes as the bench does, with the same lobes at each visit
* Halve both codes (both settle at 0 here), run c5 one below and at that code to pick c5, run pgc
* two below to two above its code at the picked c5, then both ends of c5; codes below 0 are held at 0
compose pgc_visits values 7 3 1 0 0 0 0 0 0 1 2 0 0
compose c5_visits values 7 3 1 0 0 0 0 0 0 0 0 0 15
let visit = 0
while visit < length(pgc_visits)
  let pgc = pgc_visits[visit]
  let c5 = c5_visits[visit]
  echo "visit $&pgc $&c5"
  tran 1p 2450p 0 8p
  wrdata lobe_wave.txt v(data) v(lp1) v(ln1)
  let visit = visit + 1
end

* Write all three copies
tran 1p 2450p 0 8p
wrdata copies_wave.txt v(data) v(lp1) v(ln1) v(lp2) v(ln2) v(lp3) v(ln3)
.endc

.end
