* DAC transfer, 64 codes at DC
.include benches/include/static.inc

.control
* Vectors made before the first analysis live in the const plot, which every
* operating point of the loop can still write into.
let code = vector(64)
let vout = vector(64)
let vref = vector(64)
let index = 0
while index < 64
  alterparam code = $&index
  reset
  op
  let vout[index] = v(vout)
  let vref[index] = v(xdut.vref)
  let index = index + 1
end

setplot const
setscale code
set wr_singlescale
set wr_vecnames
wrdata dac.dat vout vref
rusage all
.endc
.end
