* Ideal RC for the delay measure hand check
.param cload=1p

* One rising step per code block, and four strobes in the history block
vin in 0 pwl(0 0 50p 0 51p 1.2 2550p 1.2 2551p 0)
rin in out 1k
cin out 0 {cload}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set appendwrite

* Write one block per code, the strobe still high at the end
let code = 0
while code < 16
  tran 1p 2.4n 0 1p
  wrdata delay_wave.txt v(in) v(out)
  let code = code + 1
end

* Strobes at rest and 5, 10 and 20 ns after the one before
alter @vin[pwl] = [ 0 0 50p 0 51p 1.2 2550p 1.2 2551p 0 5050p 0 5051p 1.2 7550p 1.2 7551p 0 15050p 0 15051p 1.2 17550p 1.2 17551p 0 35050p 0 35051p 1.2 37550p 1.2 37551p 0 ]
tran 1p 40n 0 2p
wrdata history_wave.txt v(in) v(out)
.endc

.end
