* Thermal noise of the kit's poly resistors in .noise

* DEVICES
* Each resistor is fed from a current source, so its own noise voltage is the output.
* The simulator's own resistor gives 4kTR at the run temperature and is the yardstick.
xrppd nppd 0 0 rppd w=2u l=384u
xrhigh nhigh 0 0 rhigh w=1u l=67.5u
rref nref 0 100k
ippd 0 nppd 0 ac 1
ihigh 0 nhigh 0 ac 1
iref 0 nref 0 ac 1

.control
ac lin 2 1k 2k
noise v(nppd) ippd lin 2 1k 2k
noise v(nhigh) ihigh lin 2 1k 2k
noise v(nref) iref lin 2 1k 2k

* RATIOS
* noise1, noise3 and noise5 hold the three spectra.
let per_ohm = mean(noise5.onoise_spectrum)^2 / mean(abs(ac1.v(nref)))
let rppd_ratio = mean(noise1.onoise_spectrum)^2 / mean(abs(ac1.v(nppd))) / per_ohm
let rhigh_ratio = mean(noise3.onoise_spectrum)^2 / mean(abs(ac1.v(nhigh))) / per_ohm
print rppd_ratio rhigh_ratio
rusage all
.endc
.end
