.subckt testmux VDD VSS IN0 IN1 IN2 IN3 E0 E1 E2 E3 EB0 EB1 EB2 EB3 OUT

* CORE CHANNEL RESISTORS
* The tester's 100 pF starts discharged. Through 75 kOhm it draws at most 10 uA from a core
* node, under the 15 uA branch current, so the core keeps running while the pin charges
* (tau 11 us at ss_cold, nine time constants in a 100 us test step).
xrs0 IN0 S0 VSS rhigh w=1u l=50.6u                 ; 75 kOhm
xrs1 IN1 S1 VSS rhigh w=1u l=50.6u                 ; as xrs0
xrs2 IN2 S2 VSS rhigh w=1u l=50.6u                 ; as xrs0

* CHANNEL GATES
* The NMOS carries each channel. With its well on VDD the PMOS keeps a threshold above
* 1.2 V over the whole input range, so it is kept small and adds no measurable
* conductance.
xn0 S0 E0 OUT VSS sg13_hv_nmos w=40u l=0.6u ng=8   ; 150 Ohm at 1.2 V with a 2.7 V gate at ss, -40 C
xp0 S0 EB0 OUT VDD sg13_hv_pmos w=1u l=0.45u       ; small, little junction leakage from the well
xn1 S1 E1 OUT VSS sg13_hv_nmos w=40u l=0.6u ng=8   ; as xn0
xp1 S1 EB1 OUT VDD sg13_hv_pmos w=1u l=0.45u       ; as xp0
xn2 S2 E2 OUT VSS sg13_hv_nmos w=40u l=0.6u ng=8   ; as xn0
xp2 S2 EB2 OUT VDD sg13_hv_pmos w=1u l=0.45u       ; as xp0
xn3 IN3 E3 OUT VSS sg13_hv_nmos w=40u l=0.6u ng=8   ; as xn0
xp3 IN3 EB3 OUT VDD sg13_hv_pmos w=1u l=0.45u       ; as xp0
.ends
