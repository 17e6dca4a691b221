.subckt noise_filter IN OUT VSS

* SERIES RESISTOR
* No DC current flows here, so the rhigh flicker terms stay silent.
xrf0 IN f1 VSS rhigh w=1u l=48.2u                        ; seven units make 500 kOhm
xrf1 f1 f2 VSS rhigh w=1u l=48.2u
xrf2 f2 f3 VSS rhigh w=1u l=48.2u
xrf3 f3 f4 VSS rhigh w=1u l=48.2u
xrf4 f4 f5 VSS rhigh w=1u l=48.2u
xrf5 f5 f6 VSS rhigh w=1u l=48.2u
xrf6 f6 OUT VSS rhigh w=1u l=48.2u

* SHUNT CAPACITOR
xcf0 OUT VSS cap_cmim w=57.7u l=57.7u                   ; four squares make 20 pF, tau 10 us at typical
xcf1 OUT VSS cap_cmim w=57.7u l=57.7u
xcf2 OUT VSS cap_cmim w=57.7u l=57.7u
xcf3 OUT VSS cap_cmim w=57.7u l=57.7u
.ends noise_filter
