.subckt outbuf VDD VSS INP INN OUT PB PC

* TAIL
xmtail tail_mirror PB VDD VDD sg13_hv_pmos w=27u l=10u ng=2           ; 10 uA, two thirds of a core branch from one 10 um device
xmtailc tail PC tail_mirror VDD sg13_hv_pmos w=26.7u l=2u ng=1         ; core cascode scaled to 10 uA

* INPUT PAIR
* The n-well is tied to the tail rather than VDD to keep supply ripple off the 500 kOhm filter node.
xmpn diode INN tail tail sg13_hv_pmos w=160u l=10u ng=8                ; 1600 um2 for flicker, moderate inversion to hold Cc at 12 pF
xmpp first_out INP tail tail sg13_hv_pmos w=160u l=10u ng=8            ; matches xmpn

* LOAD MIRROR
xmnd diode diode VSS VSS sg13_hv_nmos w=20u l=10u ng=2                 ; L = 10 um keeps gm low for noise
xmno first_out diode VSS VSS sg13_hv_nmos w=20u l=10u ng=2             ; matches xmnd

* SECOND STAGE
xmsrc out_mirror PB VDD VDD sg13_hv_pmos w=108u l=10u ng=8            ; 40 uA, 8/3 of a core branch
xmsrcc OUT PC out_mirror VDD sg13_hv_pmos w=106.7u l=2u ng=4           ; core cascode scaled to 40 uA
xmout OUT first_out VSS VSS sg13_hv_nmos w=80u l=1u ng=8               ; weak inversion, 0.6 mS against 200 pF

* COMPENSATION
* Rz sits well above 1/gm of xmout, and its zero props up the phase at 200 pF. Above the zero the
* loop gain levels off near gm(xmpp) Rz, which must stay below one to keep the gain margin at 10 pF.
xrz first_out comp VSS rppd w=1u l=50u                                 ; 13 kOhm
xcc comp OUT cap_cmim w=90u l=90u                                      ; 12 pF for 55 deg at 200 pF
.ends outbuf
