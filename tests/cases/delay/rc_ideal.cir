* Ideal RC for the delay measure hand check
.param cload=100f

* One step per code block, three wide pulses in the train block
vin in 0 pwl(0 0 100p 0 101p 1.2 1600p 1.2 1601p 0)
rin in out 1k
cin out 0 {cload}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set appendwrite

* Write one block per code, then the train block
let code = 0
while code < 16
  tran 1p 3.2n 0 1p
  wrdata delay_wave.txt v(in) v(out)
  let code = code + 1
end
alter @vin[pwl] = [ 0 0 200p 0 201p 1.2 1700p 1.2 1701p 0 3200p 0 3201p 1.2 4700p 1.2 4701p 0 6200p 0 6201p 1.2 7700p 1.2 7701p 0 ]
tran 1p 9.2n 0 1p
wrdata delay_wave.txt v(in) v(out)
.endc

.end
