* vco_bias: control voltage to header bias
.subckt vco_bias vctl en vb vdd vss
Ndiode vb vb vdd vdd pmos_lvt l=42n nfin=16 $ replica of one skip header, keeps vb above about 0.3 V
Nctl vb vctl tail vss nmos_lvt l=42n nfin=12 $ sets the band width, about 1.6x over vctl 0.20 to 0.50 V
Nctlen tail en vss vss nmos_lvt l=84n nfin=4 $ degenerates the control device for a flatter Kvco
Nbase vb en vss vss nmos_lvt l=336n nfin=3 $ floor current that keeps the ring running at low vctl
Noff vb en vdd vdd pmos_lvt l=21n nfin=2 $ pulls vb to vdd quickly when stopped
* The tail sits between two off devices while the ring is stopped. Held near vss, where it runs,
* by about 20 nA in 10 MOhm, 0.05 % of the degeneration's current.
Rtail tail vss {10meg*rscale}
Cwtail tail vss {cwire}
.ends vco_bias
