* DAC transfer: 64 codes held 30 us each, VOUT read at the end of each code
.include top/segref.spice

* SUPPLIES
vsupply vdd 0 {vdd}
vlogic vddl 0 {vddl}

* CODE COUNTER
* Bit k toggles every 2^k codes, so the code counts up from 0 at 30 us a step, with
* 1 ns edges and 100 Ohm of driver resistance. Each step is one LSB and 30 us is three
* filter time constants at tt, so every code but 0 lags by about the same 0.07 LSB, which
* the endpoint fit takes out but for a bow of that size.
vcode0 code0_drive 0 pulse(0 {vddl} 30u 1n 1n 29.999u 60u)
vcode1 code1_drive 0 pulse(0 {vddl} 60u 1n 1n 59.999u 120u)
vcode2 code2_drive 0 pulse(0 {vddl} 120u 1n 1n 119.999u 240u)
vcode3 code3_drive 0 pulse(0 {vddl} 240u 1n 1n 239.999u 480u)
vcode4 code4_drive 0 pulse(0 {vddl} 480u 1n 1n 479.999u 960u)
vcode5 code5_drive 0 pulse(0 {vddl} 960u 1n 1n 959.999u 1920u)
rcode0 code0_drive code0 100
rcode1 code1_drive code1 100
rcode2 code2_drive code2 100
rcode3 code3_drive code3 100
rcode4 code4_drive code4 100
rcode5 code5_drive code5 100
ren0 0 en0 100
ren1 0 en1 100
ren2 0 en2 100
ren3 0 en3 100

* DEVICE AND LOADS
xdut vdd vddl 0 code0 code1 code2 code3 code4 code5 en0 en1 en2 en3 vout tpin segref
cload vout 0 100p
rtester tpin tester 1k
ctester tester 0 100p

.control
* Vectors made before the first analysis live in the const plot.
let code = vector(64)
let vout_code = vector(64)
let vref_code = vector(64)

* A largest step of 2 us stopped on "timestep too small" in the core at a code change.
save vout xdut.vref
tran 1u 1920u
linearize vout xdut.vref
let index = 0
while index < 64
  let point = (index + 1) * 30 - 1
  let const.vout_code[index] = vout[point]
  let const.vref_code[index] = v(xdut.vref)[point]
  let index = index + 1
end

setplot const
setscale code
let vout = vout_code
let vref = vref_code
set wr_singlescale
set wr_vecnames
wrdata dac.dat vout vref
rusage all
.endc
.end
