* vco_bias: control voltage to header bias
.subckt vco_bias vctl en vb vdd vss
Ndiode vb vb vdd vdd pmos_lvt l=42n nfin=96 asej=2.059e-14 adej=2.059e-14 psej=6.96e-06 pdej=6.96e-06 $ replica of one skip header, keeps vb above about 0.3 V
Nctl vb vctl tail vss nmos_lvt l=84n nfin=144 asej=3.089e-14 adej=3.089e-14 psej=1.044e-05 pdej=1.044e-05 $ sets the band width, about 1.6x over vctl 0.20 to 0.50 V, four times the minimum length for flicker
Nctlen tail en vss vss nmos_lvt l=84n nfin=24 asej=5.148e-15 adej=5.148e-15 psej=1.74e-06 pdej=1.74e-06 $ degenerates the control device for a flatter Kvco
Nbase vb en vss vss nmos_lvt l=336n nfin=18 asej=3.861e-15 adej=3.861e-15 psej=1.305e-06 pdej=1.305e-06 $ floor current that keeps the ring running at low vctl
Noff vb en vdd vdd pmos_lvt l=21n nfin=12 asej=2.574e-15 adej=2.574e-15 psej=8.7e-07 pdej=8.7e-07 $ pulls vb to vdd quickly when stopped
* The tail sits between two off devices while the ring is stopped. Held near vss, where it runs,
* by about 120 nA in 1.7 MOhm, 0.05 % of the degeneration's current.
Rtail tail vss {1.7meg*rscale}
Cwtail tail vss {cwire}
.ends vco_bias
