binary raw file of a noise run with two blocks

* two resistors on one node: 10 kOhm in block one, 40 kOhm in block two
.subckt one node
ra node 0 10k
.ends
.subckt two node
rb node 0 40k
.ends
.subckt dut node
xone node one
xtwo node two
.ends
xdut out dut
iin 0 out dc 0 ac 1

.control
set num_threads=1
noise v(out) iin dec 1 10 100k 1
setplot noise1
write noise_density.raw
.endc

.end
