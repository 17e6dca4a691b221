* Code 63 and test off: every code bit follows the logic supply.
vcode0 code0_drive 0 pwl(0 0 100u {vddl})
vcode1 code1_drive 0 pwl(0 0 100u {vddl})
vcode2 code2_drive 0 pwl(0 0 100u {vddl})
vcode3 code3_drive 0 pwl(0 0 100u {vddl})
vcode4 code4_drive 0 pwl(0 0 100u {vddl})
vcode5 code5_drive 0 pwl(0 0 100u {vddl})
ven0 en0_drive 0 0
ven1 en1_drive 0 0
ven2 en2_drive 0 0
ven3 en3_drive 0 0
