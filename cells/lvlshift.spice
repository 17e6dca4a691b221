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
xn1 x IN s1 VSS sg13_hv_nmos w=4u l=0.45u                ; beats xp1 3.6 to 1 at 1.08 V, 3.3 V rail, ss, -40 C
xn1e s1 holdb VSS VSS sg13_hv_nmos w=4u l=0.6u           ; wide, full gate drive, costs little of the input leg
xn2 y inb s2 VSS sg13_hv_nmos w=4u l=0.45u               ; matches xn1
xn2e s2 holdb VSS VSS sg13_hv_nmos w=4u l=0.6u           ; matches xn1e
xhold y HOLD VSS VSS sg13_hv_nmos w=1u l=0.6u            ; overpowers xp2 with the full rail on its gate
xp1 x y VDD VDD sg13_hv_pmos w=0.5u l=2u                 ; weak, long, so the input leg wins at -40 C
xp2 y x VDD VDD sg13_hv_pmos w=0.5u l=2u                 ; matches xp1

* OUTPUT INVERTERS
* Each output drives up to 32 transmission-gate gates, about 1.3 pF with wiring.
xop OUT x VDD VDD sg13_hv_pmos w=4u l=0.45u              ; sized for the 1.3 pF gate load
xon OUT x VSS VSS sg13_hv_nmos w=2u l=0.6u               ; half of xop, full-swing gate
xobp OUTB y VDD VDD sg13_hv_pmos w=4u l=0.45u            ; as xop
xobn OUTB y VSS VSS sg13_hv_nmos w=2u l=0.6u             ; as xon
.ends
