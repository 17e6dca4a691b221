.subckt noise_filter IN OUT VSS

* SERIES RESISTOR
* rppd spreads 0.92 to 1.09 of typical over the corners, where rhigh spread 0.6 to 1.45.
* No DC current flows here, so the resistor's flicker terms stay silent.
xrf0 IN f1 VSS rppd w=1u l=102u                          ; eight units make 210 kOhm
xrf1 f1 f2 VSS rppd w=1u l=102u
xrf2 f2 f3 VSS rppd w=1u l=102u
xrf3 f3 f4 VSS rppd w=1u l=102u
xrf4 f4 f5 VSS rppd w=1u l=102u
xrf5 f5 f6 VSS rppd w=1u l=102u
xrf6 f6 f7 VSS rppd w=1u l=102u
xrf7 f7 OUT VSS rppd w=1u l=102u

* SHUNT CAPACITOR
* 40 pF halves the kT/C noise of the old 20 pF. The tree and the string add up to
* about a third of R_F in series at ss_cold, which sets R_F for tau at most 16 us.
xcf0 OUT VSS cap_cmim w=57.7u l=57.7u                   ; eight squares make 40 pF
xcf1 OUT VSS cap_cmim w=57.7u l=57.7u
xcf2 OUT VSS cap_cmim w=57.7u l=57.7u
xcf3 OUT VSS cap_cmim w=57.7u l=57.7u
xcf4 OUT VSS cap_cmim w=57.7u l=57.7u
xcf5 OUT VSS cap_cmim w=57.7u l=57.7u
xcf6 OUT VSS cap_cmim w=57.7u l=57.7u
xcf7 OUT VSS cap_cmim w=57.7u l=57.7u
.ends noise_filter
