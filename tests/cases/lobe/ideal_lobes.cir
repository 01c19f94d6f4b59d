* Ideal lobes for the lobe measure hand check

* Strobes as the benches': through half the supply at 30, 275 and 520 ps, and copy 1's again at 5030 ps
vdata1 data1 0 pwl(0 0 20p 0 40p 1.2 2520p 1.2 2540p 0 5020p 0 5040p 1.2 7520p 1.2 7540p 0)
vdata2 data2 0 pwl(0 0 265p 0 285p 1.2 2765p 1.2 2785p 0)
vdata3 data3 0 pwl(0 0 510p 0 530p 1.2 3010p 1.2 3030p 0)

* Copy 1's lobes cross half the supply at the times in ps held on pr, pf, nr and nf, each edge
* 20 ps. Every run steps at most half an edge, so the two points around a crossing lie on its ramp.
vpr pr 0 0
vpf pf 0 0
vnr nr 0 0
vnf nf 0 0
blp1 lp1 0 v = 1.2 * (min(max((time * 1e12 - v(pr) + 10) / 20, 0), 1) - min(max((time * 1e12 - v(pf) + 10) / 20, 0), 1)) + v(lp1late)
bln1 ln1 0 v = 1.2 * (min(max((time * 1e12 - v(nr) + 10) / 20, 0), 1) - min(max((time * 1e12 - v(nf) + 10) / 20, 0), 1)) + v(ln1late)

* Copy 1 after its second strobe: PMOS lobe 5330.6 to 5430.1 ps, NMOS lobe 5455 to 5552.6 ps,
* so its widths move by -0.4 and 0.7 ps and D by 0.9 ps from the first strobe's
vlp1late lp1late 0 pwl(0 0 5320.6p 0 5340.6p 1.2 5420.1p 1.2 5440.1p 0)
vln1late ln1late 0 pwl(0 0 5445p 0 5465p 1.2 5542.6p 1.2 5562.6p 0)

* Copy 2: PMOS lobe 577 to 678 ps, NMOS lobe 701 to 801.5 ps
vlp2 lp2 0 pwl(0 0 567p 0 587p 1.2 668p 1.2 688p 0)
vln2 ln2 0 pwl(0 0 691p 0 711p 1.2 791.5p 1.2 811.5p 0)

* Copy 3: PMOS lobe 818 to 922.2 ps, NMOS lobe 943 to 1041 ps, each edge 40 ps
vlp3 lp3 0 pwl(0 0 798p 0 838p 1.2 902.2p 1.2 942.2p 0)
vln3 ln3 0 pwl(0 0 923p 0 963p 1.2 1021p 1.2 1061p 0)

* Output gates, each edge 30 ps: gp low from 365 to 462.4 ps and gn high from 482 to 574.9 ps,
* so 97.4 and 92.9 ps wide
vgp gp 0 pwl(0 1.2 350p 1.2 380p 0 447.4p 0 477.4p 1.2)
vgn gn 0 pwl(0 0 467p 0 497p 1.2 559.9p 1.2 589.9p 0)

* Delay target of the benches' trim step
.include $ROOT/design/uwb_tx/target.spice

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set appendwrite

* Choose the bench: 0 writes the lobe bench's run, 1 the lobe_copies bench's
let copies = 0

* Define the loop vectors in the constant plot, where each tran can still see them
let width_code = 0
let spacing_code = 0
let width_p = 0
let width_n = 0
let spacing = 0
let p_rise = 0
let p_fall = 0
let n_rise = 0
let n_fall = 0
let index = 0

if copies = 0
  * Write the trim as the bench logs it; rung 9 is 0.72 % slow
  let low = 0.7142857
  let rung = 0.0307220
  let target = delay_target
  echo "ladder $&low $&rung"
  echo "target $&target"
  let delay = 296.36e-12
  echo "nominal $&delay"
  compose rungs values 8 9 10
  compose delays values 305.55e-12 298.42e-12 291.70e-12
  while index < 3
    let trial = rungs[index]
    let delay = delays[index]
    echo "trial $&trial $&delay"
    let index = index + 1
  end
  let best = 9
  echo "chosen $&best"

  * From the strobe, the PMOS lobe rises at 300 ps and is 62.4 + 2.5 pgc ps wide. The NMOS lobe
  * is 3 ps narrower (2.2 ps at pgc 17) and has gone at pgc 14 and below. It rises D = 99.5 + 3 c5
  * ps after the PMOS lobe (127.4 ps at c5 9). Halving the mean width against 100 ps and D against
  * 122.5 ps visits pgc 15, 23, 19, 17 and 16 at c5 7, 11, 9, 8 and 8, to pgc 16 and c5 8.
  * D is then 120.5, 123.5 and 127.4 ps at c5 7, 8 and 9 of pgc 16, so c5 8 is picked with a
  * step of 3.9 ps. At c5 8 the worse lobe of pgc 15, 16 and 17 is 1.9, 4.4 and 6.9 ps from 98 ps,
  * so pgc 15 is picked, and 3.1, 2.4 and 4.9 ps from 100 ps, so pgc 16 reaches within 2.4 ps and
  * steps by 3.3 ps to pgc 17. Pgc 14 gives no width.
  compose pgc_visits values 15 23 19 17 16 16 16 16 14 15 16 17
  compose c5_visits values 7 11 9 8 8 7 8 9 8 8 8 8
  let index = 0
  while index < length(pgc_visits)
    let width_code = pgc_visits[index]
    let spacing_code = c5_visits[index]
    let width_p = 62.4 + 2.5 * width_code
    let width_n = width_p - 3
    if width_code = 17
      let width_n = width_n + 0.8
    end
    let spacing = 99.5 + 3 * spacing_code
    if spacing_code = 9
      let spacing = 127.4
    end
    let p_rise = 30 + 300
    let p_fall = p_rise + width_p
    let n_rise = p_rise + spacing
    let n_fall = n_rise + width_n
    if width_code < 15
      let n_fall = n_rise
    end
    alter vpr dc = $&p_rise
    alter vpf dc = $&p_fall
    alter vnr dc = $&n_rise
    alter vnf dc = $&n_fall
    echo "visit $&width_code $&spacing_code"
    tran 1p 1000p 0 2p
    wrdata lobe_wave.txt v(data1) v(lp1) v(ln1)
    let index = index + 1
  end
  let width_code = 15
  let spacing_code = 8
  echo "picked $&width_code $&spacing_code"

  * Run on the picked codes: PMOS lobe 330 to 429.9 ps, NMOS lobe 453.5 to 550.4 ps
  alter vpr dc = 330
  alter vpf dc = 429.9
  alter vnr dc = 453.5
  alter vnf dc = 550.4
  tran 1p 1100p 0 2p
  wrdata picked_wave.txt v(data1) v(lp1) v(ln1) v(gp) v(gn)

  * Fire the second strobe
  tran 1p 6200p 0 2p
  wrdata history_wave.txt v(data1) v(lp1) v(ln1)
else
  * Echo the codes and run the three copies, copy 1 as on the picked codes. The guards inside the
  * copies are 23.6, 23 and 20.8 ps, those from copies 1 and 2 to the next copy's PMOS lobe T later
  * 24.6 and 20.5 ps, and copy 3's PMOS lobe is 4.3 ps wider than copy 1's.
  echo "codes 15 8"
  alter vpr dc = 330
  alter vpf dc = 429.9
  alter vnr dc = 453.5
  alter vnf dc = 550.4
  tran 1p 1400p 0 2p
  wrdata copies_wave.txt v(data1) v(data2) v(data3) v(lp1) v(ln1) v(lp2) v(ln2) v(lp3) v(ln3)
end
.endc

.end
