* div23: TSPC divide-by-2/3 cell
.subckt div23 ck modin p out modout vdd vss

* input inverters for the end-of-cycle flop
Nmodinbn modinb modin vss vss nmos_lvt l=21n nfin=1 asej=2.145e-16 adej=2.145e-16 psej=7.25e-08 pdej=7.25e-08 $ one gate load, settles within a half period
Nmodinbp modinb modin vdd vdd pmos_lvt l=21n nfin=1 asej=2.145e-16 adej=2.145e-16 psej=7.25e-08 pdej=7.25e-08 $ as above
Noutbn outb out vss vss nmos_lvt l=21n nfin=1 asej=2.145e-16 adej=2.145e-16 psej=7.25e-08 pdej=7.25e-08 $ light load on the state node
Noutbp outb out vdd vdd pmos_lvt l=21n nfin=1 asej=2.145e-16 adej=2.145e-16 psej=7.25e-08 pdej=7.25e-08 $ as above

* prescaler flop, out <= nor(out, modout and p)
* The last stage drives out with no keeper. While ck is low out floats, so the divider can clear it
* from outside with the clocks held low.
Npqa pqa out vdd vdd pmos_lvt l=21n nfin=2 asej=4.29e-16 adej=4.29e-16 psej=1.45e-07 pdej=1.45e-07 $ series pull-up of the AOI, doubled for three in series
Npqb pqb modout pqa vdd pmos_lvt l=21n nfin=2 asej=4.29e-16 adej=4.29e-16 psej=1.45e-07 pdej=1.45e-07 $ as above
Npqc pqb p pqa vdd pmos_lvt l=21n nfin=2 asej=4.29e-16 adej=4.29e-16 psej=1.45e-07 pdej=1.45e-07 $ as above
Npqk xq ck pqb vdd pmos_lvt l=21n nfin=2 asej=4.29e-16 adej=4.29e-16 psej=1.45e-07 pdej=1.45e-07 $ clock device next to the output to limit charge sharing
Nnqa xq out vss vss nmos_lvt l=21n nfin=1 asej=2.145e-16 adej=2.145e-16 psej=7.25e-08 pdej=7.25e-08 $ single pull-down branch
* The static p device sits next to xq, so a stale charge on nqb never reaches xq while ck is high.
Nnqb xq p nqb vss nmos_lvt l=21n nfin=2 asej=4.29e-16 adej=4.29e-16 psej=1.45e-07 pdej=1.45e-07 $ two in series
Nnqc nqb modout vss vss nmos_lvt l=21n nfin=2 asej=4.29e-16 adej=4.29e-16 psej=1.45e-07 pdej=1.45e-07 $ as above
Npqy yq ck vdd vdd pmos_lvt l=21n nfin=2 asej=4.29e-16 adej=4.29e-16 psej=1.45e-07 pdej=1.45e-07 $ precharge within the low half at 5.4 GHz
Nnqy yq xq nqy vss nmos_lvt l=21n nfin=2 asej=4.29e-16 adej=4.29e-16 psej=1.45e-07 pdej=1.45e-07 $ evaluate before the input moves after the edge
Nnqk nqy ck vss vss nmos_lvt l=21n nfin=2 asej=4.29e-16 adej=4.29e-16 psej=1.45e-07 pdej=1.45e-07 $ as above
Npqo out yq vdd vdd pmos_lvt l=21n nfin=3 asej=6.435e-16 adej=6.435e-16 psej=2.175e-07 pdej=2.175e-07 $ drives the next cell's clock and the feedback
Nnqo out ck nqo vss nmos_lvt l=21n nfin=3 asej=6.435e-16 adej=6.435e-16 psej=2.175e-07 pdej=2.175e-07 $ as above
Nnqz nqo yq vss vss nmos_lvt l=21n nfin=3 asej=6.435e-16 adej=6.435e-16 psej=2.175e-07 pdej=2.175e-07 $ as above

* end-of-cycle flop, modout <= modin and out
Npea pea modinb vdd vdd pmos_lvt l=21n nfin=2 asej=4.29e-16 adej=4.29e-16 psej=1.45e-07 pdej=1.45e-07 $ three in series, doubled
Npeb peb outb pea vdd pmos_lvt l=21n nfin=2 asej=4.29e-16 adej=4.29e-16 psej=1.45e-07 pdej=1.45e-07 $ as above
Npek xe ck peb vdd pmos_lvt l=21n nfin=2 asej=4.29e-16 adej=4.29e-16 psej=1.45e-07 pdej=1.45e-07 $ as above
Nnea xe modinb vss vss nmos_lvt l=21n nfin=1 asej=2.145e-16 adej=2.145e-16 psej=7.25e-08 pdej=7.25e-08 $ single pull-down branch
Nneb xe outb vss vss nmos_lvt l=21n nfin=1 asej=2.145e-16 adej=2.145e-16 psej=7.25e-08 pdej=7.25e-08 $ as above
Npey ye ck vdd vdd pmos_lvt l=21n nfin=2 asej=4.29e-16 adej=4.29e-16 psej=1.45e-07 pdej=1.45e-07 $ as in the prescaler flop
Nney ye xe ney vss nmos_lvt l=21n nfin=2 asej=4.29e-16 adej=4.29e-16 psej=1.45e-07 pdej=1.45e-07 $ as above
Nnek ney ck vss vss nmos_lvt l=21n nfin=2 asej=4.29e-16 adej=4.29e-16 psej=1.45e-07 pdej=1.45e-07 $ as above
Npeo modout ye vdd vdd pmos_lvt l=21n nfin=2 asej=4.29e-16 adej=4.29e-16 psej=1.45e-07 pdej=1.45e-07 $ drives the previous cell and the prescaler gate
Nneo modout ck neo vss nmos_lvt l=21n nfin=2 asej=4.29e-16 adej=4.29e-16 psej=1.45e-07 pdej=1.45e-07 $ as above
Nnez neo ye vss vss nmos_lvt l=21n nfin=2 asej=4.29e-16 adej=4.29e-16 psej=1.45e-07 pdej=1.45e-07 $ as above

* wire load
Cwmodinb modinb vss {cwire}
Cwoutb outb vss {cwire}
Cwpqa pqa vss {cwire}
Cwpqb pqb vss {cwire}
Cwxq xq vss {cwire}
Cwnqb nqb vss {cwire}
Cwyq yq vss {cwire}
Cwnqy nqy vss {cwire}
Cwnqo nqo vss {cwire}
Cwpea pea vss {cwire}
Cwpeb peb vss {cwire}
Cwxe xe vss {cwire}
Cwye ye vss {cwire}
Cwney ney vss {cwire}
Cwneo neo vss {cwire}
.ends div23
