* ladder: reference levels for the converter and the precharge stage
.subckt ladder v1 v2 v3 v4 v5 m12 m23 m34 m45 mid vdd vss

* string, 28 units of 1.25 kOhm
* 20 uA at 0.70 V puts at most 8.75 kOhm behind a tap, so the 10 nA that the off select
* switches can leak at 125 C moves a tap by about 0.1 mV.
rtop vdd v5 {12.5k*rscale} $ ten units, 0.25 V at 0.70 V
r5a v5 m45 {1.25k*rscale} $ one unit, 25 mV
r5b m45 v4 {1.25k*rscale} $ one unit
r4a v4 m34 {1.25k*rscale} $ one unit
r4b m34 v3 {1.25k*rscale} $ one unit
r3a v3 m23 {1.25k*rscale} $ one unit
r3b m23 v2 {1.25k*rscale} $ one unit
r2a v2 m12 {1.25k*rscale} $ one unit
r2b m12 v1 {1.25k*rscale} $ one unit
rbottom v1 vss {12.5k*rscale} $ ten units, 0.25 V at 0.70 V

* vdd/2 is the v3 node itself
rmid v3 mid {100*rscale} $ only gives mid its own port, carries no current

* replica bias inputs
cv1 v1 vss {0.5p*cscale} $ holds a 1 fC kick to 2 mV, recovered in about 4 ns
cv2 v2 vss {0.5p*cscale} $ as above
cv3 v3 vss {0.5p*cscale} $ as above
cv4 v4 vss {0.5p*cscale} $ as above
cv5 v5 vss {0.5p*cscale} $ as above

* wire load
cw1 v1 vss {cwire}
cw2 v2 vss {cwire}
cw3 v3 vss {cwire}
cw4 v4 vss {cwire}
cw5 v5 vss {cwire}
cw12 m12 vss {cwire}
cw23 m23 vss {cwire}
cw34 m34 vss {cwire}
cw45 m45 vss {cwire}
cwmid mid vss {cwire}
.ends ladder
