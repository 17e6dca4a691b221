.subckt outbuf VDD VSS INP INN OUT PB PC

* TAIL
xmtail tail_mirror PB VDD VDD sg13_hv_pmos w=54u l=10u ng=4           ; 20 uA, 4/3 of a core branch, for the pair's gm
xmtailc tail PC tail_mirror VDD sg13_hv_pmos w=53.4u l=2u ng=2         ; core cascode scaled to 20 uA

* INPUT PAIR
* The n-well is tied to the tail rather than VDD to keep supply ripple off the filter node.
* Nothing filters this stage's noise, so its gm sets most of the buffer's white noise.
xmpn diode INN tail tail sg13_hv_pmos w=480u l=10u ng=24               ; 4800 um2 for flicker and offset, near weak inversion
xmpp first_out INP tail tail sg13_hv_pmos w=480u l=10u ng=24           ; matches xmpn

* LOAD MIRROR
* Two 10 um units in series give L = 20 um at W/L = 2: a low gm against the pair's for
* white noise and offset, and a quarter of the flicker current of one unit.
xmnd diode diode dm VSS sg13_hv_nmos w=40u l=10u ng=4                  ; upper unit of the diode side
xmnd2 dm diode VSS VSS sg13_hv_nmos w=40u l=10u ng=4                   ; lower unit
xmno first_out diode om VSS sg13_hv_nmos w=40u l=10u ng=4              ; matches xmnd
xmno2 om diode VSS VSS sg13_hv_nmos w=40u l=10u ng=4                   ; matches xmnd2

* SECOND STAGE
xmsrc out_mirror PB VDD VDD sg13_hv_pmos w=108u l=10u ng=8            ; 40 uA, 8/3 of a core branch
xmsrcc OUT PC out_mirror VDD sg13_hv_pmos w=106.7u l=2u ng=4           ; core cascode scaled to 40 uA
xmout OUT first_out VSS VSS sg13_hv_nmos w=80u l=1u ng=8               ; weak inversion, 0.6 mS against 200 pF

* COMPENSATION
* Rz sits well above 1/gm of xmout, and its zero props up the phase at 200 pF. Above the zero the
* loop gain levels off near gm(xmpp) Rz, which must stay below one to keep the gain margin at 10 pF.
xrz first_out comp VSS rppd w=1u l=50u                                 ; 13 kOhm
xcc comp OUT cap_cmim w=104u l=104u                                    ; 16 pF, with the pair's gm for 60 deg at 200 pF
.ends outbuf
