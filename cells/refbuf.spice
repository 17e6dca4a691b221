.subckt refbuf VDD VSS INP INN OUT PB PC

* TAIL
xmtail tail_mirror PB VDD VDD sg13_hv_pmos w=27u l=10u ng=2           ; 10 uA, two thirds of a core branch from one 10 um device
xmtailc tail PC tail_mirror VDD sg13_hv_pmos w=26.7u l=2u ng=1         ; core cascode scaled to 10 uA

* INPUT PAIR
* The pair shares one n-well tied to the tail, which removes body effect at 1.2 V common mode.
xmpn diode INN tail tail sg13_hv_pmos w=240u l=4u ng=8                 ; 960 um2 for flicker, weak inversion for headroom
xmpp first_out INP tail tail sg13_hv_pmos w=240u l=4u ng=8             ; matches xmpn

* LOAD MIRROR
xmnd diode diode VSS VSS sg13_hv_nmos w=20u l=10u ng=2                 ; L = 10 um keeps gm low for noise
xmno first_out diode VSS VSS sg13_hv_nmos w=20u l=10u ng=2             ; matches xmnd

* SECOND STAGE
xmsrc out_mirror PB VDD VDD sg13_hv_pmos w=54u l=10u ng=4             ; 20 uA, 4/3 of a core branch
xmsrcc OUT PC out_mirror VDD sg13_hv_pmos w=53.3u l=2u ng=2            ; core cascode scaled to 20 uA
xmout OUT first_out VSS VSS sg13_hv_nmos w=100u l=2u ng=4              ; near weak inversion, gm for the string's pole

* COMPENSATION
xrz first_out comp VSS rppd w=1u l=58u                                 ; 15 kOhm, above 1/gm of xmout
xcc comp OUT cap_cmim w=54u l=54u                                      ; 4.4 pF

* INPUT DECOUPLING
* The input pair couples every fast step of the output back into INP through its gate
* capacitance. A DAC code change kicks the string, and V_REF, whose only load is the
* core's 25 kOhm output leg, followed it by up to 100 mV for 50 ns. The cap holds INP
* against that charge, and V_REF recovers through the output leg in a quarter of a
* microsecond.
xcin0 INP VSS cap_cmim w=57.7u l=57.7u                  ; two squares make 10 pF, six times the pair's gate
xcin1 INP VSS cap_cmim w=57.7u l=57.7u                  ; as xcin0
.ends refbuf
