* Whole-circuit fixture for transient benches: 100 us ramp of both supplies.

* SUPPLIES
vsupply vdd 0 pwl(0 0 100u {vdd})
vlogic vddl 0 pwl(0 0 100u {vddl})

.include benches/include/fixture.inc
