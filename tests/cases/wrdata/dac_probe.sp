wrdata format of a 64-code DAC loop

* stand-in DAC with vout = 1.2 (64 + code) / 128
.param code=0
vdac out 0 {1.2*(64 + code)/128}
rload out 0 10k

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* Vectors made before the first analysis sit in the const plot, so every
* op plot of the loop can still write into them.
let code = vector(64)
let vout = vector(64)
let index = 0
while index < 64
  alterparam code = $&index
  reset
  op
  let vout[index] = v(out)
  let index = index + 1
end

setplot const
setscale code
wrdata dac.dat vout
.endc

.end
