* ladder: reference levels for the converter and the precharge stage
.subckt ladder v1 v2 v3 v4 v5 m12 m23 m34 m45 t0 t1 t2 t3 t4 t5 t6 t7 mid vdd vss

* string, 35 kOhm
* 20 uA at 0.70 V puts at most 8.75 kOhm behind a tap, so the 10 nA that the off select
* switches can leak at 125 C moves a tap by about 0.1 mV.
rtop vdd v5 {12.5k*rscale} $ 0.25 V at 0.70 V
r7a v5 t7 {625*rscale} $ one unit, 12.5 mV
r7b t7 m45 {625*rscale} $ one unit
r6a m45 t6 {625*rscale} $ one unit
r6b t6 v4 {625*rscale} $ one unit
r5a v4 t5 {625*rscale} $ one unit
r5b t5 m34 {625*rscale} $ one unit
r4a m34 t4 {625*rscale} $ one unit
r4b t4 v3 {625*rscale} $ one unit
r3a v3 t3 {625*rscale} $ one unit
r3b t3 m23 {625*rscale} $ one unit
r2a m23 t2 {625*rscale} $ one unit
r2b t2 v2 {625*rscale} $ one unit
r1a v2 t1 {625*rscale} $ one unit
r1b t1 m12 {625*rscale} $ one unit
r0a m12 t0 {625*rscale} $ one unit
r0b t0 v1 {625*rscale} $ one unit
rbottom v1 vss {12.5k*rscale} $ 0.25 V at 0.70 V

* vdd/2 is the v3 node itself
rmid v3 mid {100*rscale} $ only gives mid its own port, carries no current

* replica bias inputs, coarse and fine
cv1 v1 vss {0.5p*cscale} $ holds a 1 fC kick to 2 mV, recovered in about 4 ns
cv2 v2 vss {0.5p*cscale} $ as above
cv3 v3 vss {0.5p*cscale} $ as above
cv4 v4 vss {0.5p*cscale} $ as above
cv5 v5 vss {0.5p*cscale} $ as above
cm12 m12 vss {0.5p*cscale} $ as above
cm23 m23 vss {0.5p*cscale} $ as above
cm34 m34 vss {0.5p*cscale} $ as above
cm45 m45 vss {0.5p*cscale} $ as above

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
cwt0 t0 vss {cwire}
cwt1 t1 vss {cwire}
cwt2 t2 vss {cwire}
cwt3 t3 vss {cwire}
cwt4 t4 vss {cwire}
cwt5 t5 vss {cwire}
cwt6 t6 vss {cwire}
cwt7 t7 vss {cwire}
cwmid mid vss {cwire}
.ends ladder
