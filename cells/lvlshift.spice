.subckt lvlshift VDDL VDD VSS IN HOLD OUT OUTB

* INPUT INVERTER ON VDDL
xlp inb IN VDDL VDDL sg13_lv_pmos w=1u l=0.13u           ; small, drives one hv gate
xln inb IN VSS VSS sg13_lv_nmos w=0.5u l=0.13u           ; half the PMOS width for a mid-rail threshold

* HOLD INVERTER
xhp holdb HOLD VDD VDD sg13_hv_pmos w=1u l=0.45u         ; light load, two enable gates
xhn holdb HOLD VSS VSS sg13_hv_nmos w=0.5u l=0.6u        ; full-swing gate

* LATCH
* Node x is low when IN is high. HOLD cuts both input legs and pulls y low, so the
* latch cannot fight an input that is still high while VDDL is going away.
* Each pull-up is two 10 um PMOS in series, 1.0 to 1.6 uA with the full rail on the
* gate, so an input leg wins from a VDDL of about 0.7 V. vddl_detect copies this leg
* and this pull-up, so HOLD is released only where every leg wins by two to one.
xn1 x IN s1 VSS sg13_hv_nmos w=4u l=0.45u ng=4           ; fingers of 1 um, one of them copied in vddl_detect
xn1e s1 holdb VSS VSS sg13_hv_nmos w=4u l=0.6u ng=4      ; as xn1
xn2 y inb s2 VSS sg13_hv_nmos w=4u l=0.45u ng=4          ; matches xn1
xn2e s2 holdb VSS VSS sg13_hv_nmos w=4u l=0.6u ng=4      ; matches xn1e
xhold y HOLD VSS VSS sg13_hv_nmos w=1u l=0.6u            ; overpowers the pull-up of y
xp1 x y p1 VDD sg13_hv_pmos w=0.3u l=2u                  ; cross-coupled, short for little gate coupling
xl1 p1 VSS VDD VDD sg13_hv_pmos w=0.3u l=10u             ; current limit
xp2 y x p2 VDD sg13_hv_pmos w=0.3u l=2u                  ; matches xp1
xl2 p2 VSS VDD VDD sg13_hv_pmos w=0.3u l=10u             ; matches xl1
* An input edge turns an input leg off in a fraction of a nanosecond, and its channel
* charge lands on the latch node it leaves; on the bare node that pushed y 0.47 V
* below ground and put 3.42 V across xap's gate. 50 fF on each node takes the charge
* with a dip under 0.1 V, and the flip, about 2 uA into 60 fF, stays under 0.1 us.
xcx x VSS cap_cmim w=5.8u l=5.8u                         ; 50 fF
xcy y VSS cap_cmim w=5.8u l=5.8u                         ; matches xcx

* OUTPUT BUFFERS
* A small first inverter keeps the latch nodes light and the slow latch edges from
* drawing crowbar current through the output stage. It is starved as well: at a code
* change every shifter flips at once, and this inverter's shoot-through was about 30 %
* of each flip's charge from the rail.
xap xa y VDD VDD sg13_hv_pmos w=0.3u l=2u                ; starved, drives only the output stage's two gates
xan xa y VSS VSS sg13_hv_nmos w=0.3u l=2u                ; starved, full-swing gate
xbp xb x VDD VDD sg13_hv_pmos w=0.3u l=2u                ; as xap
xbn xb x VSS VSS sg13_hv_nmos w=0.3u l=2u                ; as xan

* Each output drives up to 32 transmission-gate gates, about 1.3 pF with wiring. The
* output stage is kept weak, about 30 uA, so a code change that moves every line at
* once draws the rail's charge over a tenth of a microsecond, which the pass device
* follows; a fast stage emptied the reservoir in nanoseconds.
xop OUT xa VDD VDD sg13_hv_pmos w=0.5u l=1u              ; 1.3 pF in about 0.15 us
xon OUT xa VSS VSS sg13_hv_nmos w=0.3u l=1.2u            ; matches xop
xobp OUTB xb VDD VDD sg13_hv_pmos w=0.5u l=1u            ; as xop
xobn OUTB xb VSS VSS sg13_hv_nmos w=0.3u l=1.2u          ; as xon
.ends
