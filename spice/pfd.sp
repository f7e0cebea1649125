* pfd: tri-state phase-frequency detector with phase-window flags
.subckt pfd ref fb en up upb dn dnb win win2 vdd vss

* input buffers
Nirp refb_i ref vdd vdd pmos_lvt l=21n nfin=2 $ logic, two fins for speed
Nirn refb_i ref vss vss nmos_lvt l=21n nfin=2 $ logic, two fins for speed
Nirrp ref_i refb_i vdd vdd pmos_lvt l=21n nfin=2 $ logic, two fins for speed
Nirrn ref_i refb_i vss vss nmos_lvt l=21n nfin=2 $ logic, two fins for speed
Nifp fbb_i fb vdd vdd pmos_lvt l=21n nfin=2 $ logic, two fins for speed
Nifn fbb_i fb vss vss nmos_lvt l=21n nfin=2 $ logic, two fins for speed
Niffp fb_i fbb_i vdd vdd pmos_lvt l=21n nfin=2 $ logic, two fins for speed
Niffn fb_i fbb_i vss vss nmos_lvt l=21n nfin=2 $ logic, two fins for speed
Nihp refb_h ref vdd vdd pmos_lvt l=21n nfin=2 $ clocks the flag registers, kept off the detector's path
Nihn refb_h ref vss vss nmos_lvt l=21n nfin=2 $ clocks the flag registers, kept off the detector's path
Nifdp fbb_d fb vdd vdd pmos_lvt l=21n nfin=2 $ matches the load of ih on fb
Nifdn fbb_d fb vss vss nmos_lvt l=21n nfin=2 $ matches the load of ih on fb

* up flip-flop
Nfapu fa_m ref_i vdd vdd pmos_lvt l=21n nfin=2 $ arms the master while the clock is low
Nfabpa fa_b fa_m vdd vdd pmos_lvt l=21n nfin=2 $ logic, two fins for speed
Nfabpb fa_b rstb vdd vdd pmos_lvt l=21n nfin=2 $ logic, two fins for speed
Nfabna fa_b fa_m fab_x vss nmos_lvt l=21n nfin=2 $ logic, two fins for speed
Nfabnb fab_x rstb vss vss nmos_lvt l=21n nfin=2 $ logic, two fins for speed
Nfacp fa_c fa_b vdd vdd pmos_lvt l=21n nfin=1 $ keeper, one fin is enough
Nfacn fa_c fa_b vss vss nmos_lvt l=21n nfin=1 $ keeper, one fin is enough
Nfat2n fa_c ref_i fa_m vss nmos_lvt l=21n nfin=1 $ keeper, one fin is enough
Nfat2p fa_c refb_i fa_m vdd pmos_lvt l=21n nfin=1 $ keeper, one fin is enough
Nfat3n fa_b ref_i fa_d vss nmos_lvt l=21n nfin=2 $ pass gate, two fins for speed
Nfat3p fa_b refb_i fa_d vdd pmos_lvt l=21n nfin=2 $ pass gate, two fins for speed
Nfaqpa faq_x fa_d vdd vdd pmos_lvt l=21n nfin=2 $ logic, two fins for speed
Nfaqpb qa rst faq_x vdd pmos_lvt l=21n nfin=2 $ logic, two fins for speed
Nfaqna qa fa_d vss vss nmos_lvt l=21n nfin=2 $ logic, two fins for speed
Nfaqnb qa rst vss vss nmos_lvt l=21n nfin=2 $ logic, two fins for speed
Nfaep fa_e qa vdd vdd pmos_lvt l=21n nfin=1 $ keeper, one fin is enough
Nfaen fa_e qa vss vss nmos_lvt l=21n nfin=1 $ keeper, one fin is enough
Nfat4n fa_e refb_i fa_d vss nmos_lvt l=21n nfin=1 $ keeper, one fin is enough
Nfat4p fa_e ref_i fa_d vdd pmos_lvt l=21n nfin=1 $ keeper, one fin is enough

* down flip-flop
Nfbpu fb_m fb_i vdd vdd pmos_lvt l=21n nfin=2 $ arms the master while the clock is low
Nfbbpa fb_b fb_m vdd vdd pmos_lvt l=21n nfin=2 $ logic, two fins for speed
Nfbbpb fb_b rstb vdd vdd pmos_lvt l=21n nfin=2 $ logic, two fins for speed
Nfbbna fb_b fb_m fbb_x vss nmos_lvt l=21n nfin=2 $ logic, two fins for speed
Nfbbnb fbb_x rstb vss vss nmos_lvt l=21n nfin=2 $ logic, two fins for speed
Nfbcp fb_c fb_b vdd vdd pmos_lvt l=21n nfin=1 $ keeper, one fin is enough
Nfbcn fb_c fb_b vss vss nmos_lvt l=21n nfin=1 $ keeper, one fin is enough
Nfbt2n fb_c fb_i fb_m vss nmos_lvt l=21n nfin=1 $ keeper, one fin is enough
Nfbt2p fb_c fbb_i fb_m vdd pmos_lvt l=21n nfin=1 $ keeper, one fin is enough
Nfbt3n fb_b fb_i fb_d vss nmos_lvt l=21n nfin=2 $ pass gate, two fins for speed
Nfbt3p fb_b fbb_i fb_d vdd pmos_lvt l=21n nfin=2 $ pass gate, two fins for speed
Nfbqpa fbq_x fb_d vdd vdd pmos_lvt l=21n nfin=2 $ logic, two fins for speed
Nfbqpb qb rst fbq_x vdd pmos_lvt l=21n nfin=2 $ logic, two fins for speed
Nfbqna qb fb_d vss vss nmos_lvt l=21n nfin=2 $ logic, two fins for speed
Nfbqnb qb rst vss vss nmos_lvt l=21n nfin=2 $ logic, two fins for speed
Nfbep fb_e qb vdd vdd pmos_lvt l=21n nfin=1 $ keeper, one fin is enough
Nfben fb_e qb vss vss nmos_lvt l=21n nfin=1 $ keeper, one fin is enough
Nfbt4n fb_e fbb_i fb_d vss nmos_lvt l=21n nfin=1 $ keeper, one fin is enough
Nfbt4p fb_e fb_i fb_d vdd pmos_lvt l=21n nfin=1 $ keeper, one fin is enough

* reset
Nrnpa rs0 qa vdd vdd pmos_lvt l=21n nfin=2 $ logic, two fins for speed
Nrnpb rs0 qb vdd vdd pmos_lvt l=21n nfin=2 $ logic, two fins for speed
Nrnna rs0 qa rn_x vss nmos_lvt l=21n nfin=2 $ logic, two fins for speed
Nrnnb rn_x qb vss vss nmos_lvt l=21n nfin=2 $ logic, two fins for speed
Nrd1p rd1 rs0 vdd vdd pmos_lvt l=42n nfin=1 $ delay stage, long channel to save stages
Nrd1n rd1 rs0 vss vss nmos_lvt l=42n nfin=1 $ delay stage, long channel to save stages
Nrd2p rd2 rd1 vdd vdd pmos_lvt l=42n nfin=1 $ delay stage, long channel to save stages
Nrd2n rd2 rd1 vss vss nmos_lvt l=42n nfin=1 $ delay stage, long channel to save stages
Nrepa rst rd2 vdd vdd pmos_lvt l=21n nfin=2 $ logic, two fins for speed
Nrepb rst en vdd vdd pmos_lvt l=21n nfin=2 $ logic, two fins for speed
Nrena rst rd2 re_x vss nmos_lvt l=21n nfin=2 $ logic, two fins for speed
Nrenb re_x en vss vss nmos_lvt l=21n nfin=2 $ logic, two fins for speed
Nrbp rstb rst vdd vdd pmos_lvt l=21n nfin=2 $ logic, two fins for speed
Nrbn rstb rst vss vss nmos_lvt l=21n nfin=2 $ logic, two fins for speed

* pump drive
* The pass gates match one inverter, so each pair switches together. Drivers of the PMOS switches
* pull down harder and those of the NMOS switches pull up harder, so a switch always turns on before
* its partner turns off and the source's drain never collapses.
Nuap up_i qa vdd vdd pmos_lvt l=21n nfin=2 $ logic, two fins for speed
Nuan up_i qa vss vss nmos_lvt l=21n nfin=2 $ logic, two fins for speed
Nubp up up_i vdd vdd pmos_lvt l=21n nfin=1 $ pump switch driver, skewed
Nubn up up_i vss vss nmos_lvt l=21n nfin=4 $ pump switch driver, skewed
Nucn qa vdd upb_i vss nmos_lvt l=21n nfin=2 $ matches the delay of ua
Nucp qa vss upb_i vdd pmos_lvt l=21n nfin=2 $ matches the delay of ua
Nudp upb upb_i vdd vdd pmos_lvt l=21n nfin=1 $ pump switch driver, skewed
Nudn upb upb_i vss vss nmos_lvt l=21n nfin=4 $ pump switch driver, skewed
Ndap dn_i qb vdd vdd pmos_lvt l=21n nfin=2 $ logic, two fins for speed
Ndan dn_i qb vss vss nmos_lvt l=21n nfin=2 $ logic, two fins for speed
Ndbp dn dn_i vdd vdd pmos_lvt l=21n nfin=4 $ pump switch driver, skewed
Ndbn dn dn_i vss vss nmos_lvt l=21n nfin=1 $ pump switch driver, skewed
Ndcn qb vdd dnb_i vss nmos_lvt l=21n nfin=2 $ matches the delay of da
Ndcp qb vss dnb_i vdd pmos_lvt l=21n nfin=2 $ matches the delay of da
Nddp dnb dnb_i vdd vdd pmos_lvt l=21n nfin=4 $ pump switch driver, skewed
Nddn dnb dnb_i vss vss nmos_lvt l=21n nfin=1 $ pump switch driver, skewed

* window delays
* The samplers compare these taps with the start of the reset, so W and 2W track the reset delay.
Nwa1p wa1 qa vdd vdd pmos_lvt l=42n nfin=1 $ delay stage, same as the reset delay
Nwa1n wa1 qa vss vss nmos_lvt l=42n nfin=1 $ delay stage, same as the reset delay
Nwa2p wa2 wa1 vdd vdd pmos_lvt l=42n nfin=1 $ delay stage, same as the reset delay
Nwa2n wa2 wa1 vss vss nmos_lvt l=42n nfin=1 $ delay stage, same as the reset delay
Nwa3p wa3 wa2 vdd vdd pmos_lvt l=42n nfin=1 $ delay stage, same as the reset delay
Nwa3n wa3 wa2 vss vss nmos_lvt l=42n nfin=1 $ delay stage, same as the reset delay
Nwa4p wa4 wa3 vdd vdd pmos_lvt l=42n nfin=1 $ delay stage, same as the reset delay
Nwa4n wa4 wa3 vss vss nmos_lvt l=42n nfin=1 $ delay stage, same as the reset delay
Nwa5p wa5 wa4 vdd vdd pmos_lvt l=42n nfin=1 $ delay stage, same as the reset delay
Nwa5n wa5 wa4 vss vss nmos_lvt l=42n nfin=1 $ delay stage, same as the reset delay
Nwa6p wa6 wa5 vdd vdd pmos_lvt l=42n nfin=1 $ delay stage, same as the reset delay
Nwa6n wa6 wa5 vss vss nmos_lvt l=42n nfin=1 $ delay stage, same as the reset delay
Nwa7p wa7 wa6 vdd vdd pmos_lvt l=42n nfin=1 $ delay stage, same as the reset delay
Nwa7n wa7 wa6 vss vss nmos_lvt l=42n nfin=1 $ delay stage, same as the reset delay
Nwa8p wa8 wa7 vdd vdd pmos_lvt l=42n nfin=1 $ delay stage, same as the reset delay
Nwa8n wa8 wa7 vss vss nmos_lvt l=42n nfin=1 $ delay stage, same as the reset delay
Nwa9p wa9 wa8 vdd vdd pmos_lvt l=42n nfin=1 $ delay stage, same as the reset delay
Nwa9n wa9 wa8 vss vss nmos_lvt l=42n nfin=1 $ delay stage, same as the reset delay
Nwa10p wa10 wa9 vdd vdd pmos_lvt l=42n nfin=1 $ delay stage, same as the reset delay
Nwa10n wa10 wa9 vss vss nmos_lvt l=42n nfin=1 $ delay stage, same as the reset delay
Nwa11p wa11 wa10 vdd vdd pmos_lvt l=42n nfin=1 $ delay stage, same as the reset delay
Nwa11n wa11 wa10 vss vss nmos_lvt l=42n nfin=1 $ delay stage, same as the reset delay
Nwa12p wa12 wa11 vdd vdd pmos_lvt l=42n nfin=1 $ delay stage, same as the reset delay
Nwa12n wa12 wa11 vss vss nmos_lvt l=42n nfin=1 $ delay stage, same as the reset delay
Nwa13p wa13 wa12 vdd vdd pmos_lvt l=42n nfin=1 $ delay stage, same as the reset delay
Nwa13n wa13 wa12 vss vss nmos_lvt l=42n nfin=1 $ delay stage, same as the reset delay
Nwa14p wa14 wa13 vdd vdd pmos_lvt l=42n nfin=1 $ delay stage, same as the reset delay
Nwa14n wa14 wa13 vss vss nmos_lvt l=42n nfin=1 $ delay stage, same as the reset delay
Nwa15p wa15 wa14 vdd vdd pmos_lvt l=42n nfin=1 $ delay stage, same as the reset delay
Nwa15n wa15 wa14 vss vss nmos_lvt l=42n nfin=1 $ delay stage, same as the reset delay
Nwa16p wa16 wa15 vdd vdd pmos_lvt l=42n nfin=1 $ delay stage, same as the reset delay
Nwa16n wa16 wa15 vss vss nmos_lvt l=42n nfin=1 $ delay stage, same as the reset delay
Nwb1p wb1 qb vdd vdd pmos_lvt l=42n nfin=1 $ delay stage, same as the reset delay
Nwb1n wb1 qb vss vss nmos_lvt l=42n nfin=1 $ delay stage, same as the reset delay
Nwb2p wb2 wb1 vdd vdd pmos_lvt l=42n nfin=1 $ delay stage, same as the reset delay
Nwb2n wb2 wb1 vss vss nmos_lvt l=42n nfin=1 $ delay stage, same as the reset delay
Nwb3p wb3 wb2 vdd vdd pmos_lvt l=42n nfin=1 $ delay stage, same as the reset delay
Nwb3n wb3 wb2 vss vss nmos_lvt l=42n nfin=1 $ delay stage, same as the reset delay
Nwb4p wb4 wb3 vdd vdd pmos_lvt l=42n nfin=1 $ delay stage, same as the reset delay
Nwb4n wb4 wb3 vss vss nmos_lvt l=42n nfin=1 $ delay stage, same as the reset delay
Nwb5p wb5 wb4 vdd vdd pmos_lvt l=42n nfin=1 $ delay stage, same as the reset delay
Nwb5n wb5 wb4 vss vss nmos_lvt l=42n nfin=1 $ delay stage, same as the reset delay
Nwb6p wb6 wb5 vdd vdd pmos_lvt l=42n nfin=1 $ delay stage, same as the reset delay
Nwb6n wb6 wb5 vss vss nmos_lvt l=42n nfin=1 $ delay stage, same as the reset delay
Nwb7p wb7 wb6 vdd vdd pmos_lvt l=42n nfin=1 $ delay stage, same as the reset delay
Nwb7n wb7 wb6 vss vss nmos_lvt l=42n nfin=1 $ delay stage, same as the reset delay
Nwb8p wb8 wb7 vdd vdd pmos_lvt l=42n nfin=1 $ delay stage, same as the reset delay
Nwb8n wb8 wb7 vss vss nmos_lvt l=42n nfin=1 $ delay stage, same as the reset delay
Nwb9p wb9 wb8 vdd vdd pmos_lvt l=42n nfin=1 $ delay stage, same as the reset delay
Nwb9n wb9 wb8 vss vss nmos_lvt l=42n nfin=1 $ delay stage, same as the reset delay
Nwb10p wb10 wb9 vdd vdd pmos_lvt l=42n nfin=1 $ delay stage, same as the reset delay
Nwb10n wb10 wb9 vss vss nmos_lvt l=42n nfin=1 $ delay stage, same as the reset delay
Nwb11p wb11 wb10 vdd vdd pmos_lvt l=42n nfin=1 $ delay stage, same as the reset delay
Nwb11n wb11 wb10 vss vss nmos_lvt l=42n nfin=1 $ delay stage, same as the reset delay
Nwb12p wb12 wb11 vdd vdd pmos_lvt l=42n nfin=1 $ delay stage, same as the reset delay
Nwb12n wb12 wb11 vss vss nmos_lvt l=42n nfin=1 $ delay stage, same as the reset delay
Nwb13p wb13 wb12 vdd vdd pmos_lvt l=42n nfin=1 $ delay stage, same as the reset delay
Nwb13n wb13 wb12 vss vss nmos_lvt l=42n nfin=1 $ delay stage, same as the reset delay
Nwb14p wb14 wb13 vdd vdd pmos_lvt l=42n nfin=1 $ delay stage, same as the reset delay
Nwb14n wb14 wb13 vss vss nmos_lvt l=42n nfin=1 $ delay stage, same as the reset delay
Nwb15p wb15 wb14 vdd vdd pmos_lvt l=42n nfin=1 $ delay stage, same as the reset delay
Nwb15n wb15 wb14 vss vss nmos_lvt l=42n nfin=1 $ delay stage, same as the reset delay
Nwb16p wb16 wb15 vdd vdd pmos_lvt l=42n nfin=1 $ delay stage, same as the reset delay
Nwb16n wb16 wb15 vss vss nmos_lvt l=42n nfin=1 $ delay stage, same as the reset delay

* samplers, clocked as the reset starts
* Each sampler is preset to an error while ref is low. A cycle with no reset keeps the preset, so a missing edge never reads as lock.
Nskp sk1 rd2 vdd vdd pmos_lvt l=21n nfin=2 $ logic, two fins for speed
Nskn sk1 rd2 vss vss nmos_lvt l=21n nfin=2 $ logic, two fins for speed
Nslp sk2 sk1 vdd vdd pmos_lvt l=21n nfin=2 $ logic, two fins for speed
Nsln sk2 sk1 vss vss nmos_lvt l=21n nfin=2 $ logic, two fins for speed
Nsmp sck sk2 vdd vdd pmos_lvt l=21n nfin=2 $ logic, two fins for speed
Nsmn sck sk2 vss vss nmos_lvt l=21n nfin=2 $ logic, two fins for speed
Npap pre1 refb_h vdd vdd pmos_lvt l=21n nfin=2 $ logic, two fins for speed
Npan pre1 refb_h vss vss nmos_lvt l=21n nfin=2 $ logic, two fins for speed
Npbp pre2 pre1 vdd vdd pmos_lvt l=21n nfin=2 $ logic, two fins for speed
Npbn pre2 pre1 vss vss nmos_lvt l=21n nfin=2 $ logic, two fins for speed
Npcp preb pre2 vdd vdd pmos_lvt l=21n nfin=2 $ logic, two fins for speed
Npcn preb pre2 vss vss nmos_lvt l=21n nfin=2 $ logic, two fins for speed
Nsa1cp sa1_cb sck vdd vdd pmos_lvt l=21n nfin=2 $ logic, two fins for speed
Nsa1cn sa1_cb sck vss vss nmos_lvt l=21n nfin=2 $ logic, two fins for speed
Nsa1t1n wa10 sa1_cb sa1_m vss nmos_lvt l=21n nfin=2 $ pass gate, two fins for speed
Nsa1t1p wa10 sck sa1_m vdd pmos_lvt l=21n nfin=2 $ pass gate, two fins for speed
Nsa1mp sa1_mb sa1_m vdd vdd pmos_lvt l=21n nfin=2 $ logic, two fins for speed
Nsa1mn sa1_mb sa1_m vss vss nmos_lvt l=21n nfin=2 $ logic, two fins for speed
Nsa1fp sa1_mf sa1_mb vdd vdd pmos_lvt l=21n nfin=1 $ keeper, one fin is enough
Nsa1fn sa1_mf sa1_mb vss vss nmos_lvt l=21n nfin=1 $ keeper, one fin is enough
Nsa1t2n sa1_mf sck sa1_m vss nmos_lvt l=21n nfin=1 $ keeper, one fin is enough
Nsa1t2p sa1_mf sa1_cb sa1_m vdd pmos_lvt l=21n nfin=1 $ keeper, one fin is enough
Nsa1t3n sa1_mb sck sa1_s vss nmos_lvt l=21n nfin=2 $ pass gate, two fins for speed
Nsa1t3p sa1_mb sa1_cb sa1_s vdd pmos_lvt l=21n nfin=2 $ pass gate, two fins for speed
Nsa1qpa era1 sa1_s vdd vdd pmos_lvt l=21n nfin=2 $ logic, two fins for speed
Nsa1qpb era1 preb vdd vdd pmos_lvt l=21n nfin=2 $ logic, two fins for speed
Nsa1qna era1 sa1_s sa1q_x vss nmos_lvt l=21n nfin=2 $ logic, two fins for speed
Nsa1qnb sa1q_x preb vss vss nmos_lvt l=21n nfin=2 $ logic, two fins for speed
Nsa1gp sa1_sf era1 vdd vdd pmos_lvt l=21n nfin=1 $ keeper, one fin is enough
Nsa1gn sa1_sf era1 vss vss nmos_lvt l=21n nfin=1 $ keeper, one fin is enough
Nsa1t4n sa1_sf sa1_cb sa1_s vss nmos_lvt l=21n nfin=1 $ keeper, one fin is enough
Nsa1t4p sa1_sf sck sa1_s vdd pmos_lvt l=21n nfin=1 $ keeper, one fin is enough
Nsa2cp sa2_cb sck vdd vdd pmos_lvt l=21n nfin=2 $ logic, two fins for speed
Nsa2cn sa2_cb sck vss vss nmos_lvt l=21n nfin=2 $ logic, two fins for speed
Nsa2t1n wa16 sa2_cb sa2_m vss nmos_lvt l=21n nfin=2 $ pass gate, two fins for speed
Nsa2t1p wa16 sck sa2_m vdd pmos_lvt l=21n nfin=2 $ pass gate, two fins for speed
Nsa2mp sa2_mb sa2_m vdd vdd pmos_lvt l=21n nfin=2 $ logic, two fins for speed
Nsa2mn sa2_mb sa2_m vss vss nmos_lvt l=21n nfin=2 $ logic, two fins for speed
Nsa2fp sa2_mf sa2_mb vdd vdd pmos_lvt l=21n nfin=1 $ keeper, one fin is enough
Nsa2fn sa2_mf sa2_mb vss vss nmos_lvt l=21n nfin=1 $ keeper, one fin is enough
Nsa2t2n sa2_mf sck sa2_m vss nmos_lvt l=21n nfin=1 $ keeper, one fin is enough
Nsa2t2p sa2_mf sa2_cb sa2_m vdd pmos_lvt l=21n nfin=1 $ keeper, one fin is enough
Nsa2t3n sa2_mb sck sa2_s vss nmos_lvt l=21n nfin=2 $ pass gate, two fins for speed
Nsa2t3p sa2_mb sa2_cb sa2_s vdd pmos_lvt l=21n nfin=2 $ pass gate, two fins for speed
Nsa2qpa era2 sa2_s vdd vdd pmos_lvt l=21n nfin=2 $ logic, two fins for speed
Nsa2qpb era2 preb vdd vdd pmos_lvt l=21n nfin=2 $ logic, two fins for speed
Nsa2qna era2 sa2_s sa2q_x vss nmos_lvt l=21n nfin=2 $ logic, two fins for speed
Nsa2qnb sa2q_x preb vss vss nmos_lvt l=21n nfin=2 $ logic, two fins for speed
Nsa2gp sa2_sf era2 vdd vdd pmos_lvt l=21n nfin=1 $ keeper, one fin is enough
Nsa2gn sa2_sf era2 vss vss nmos_lvt l=21n nfin=1 $ keeper, one fin is enough
Nsa2t4n sa2_sf sa2_cb sa2_s vss nmos_lvt l=21n nfin=1 $ keeper, one fin is enough
Nsa2t4p sa2_sf sck sa2_s vdd pmos_lvt l=21n nfin=1 $ keeper, one fin is enough
Nsb1cp sb1_cb sck vdd vdd pmos_lvt l=21n nfin=2 $ logic, two fins for speed
Nsb1cn sb1_cb sck vss vss nmos_lvt l=21n nfin=2 $ logic, two fins for speed
Nsb1t1n wb10 sb1_cb sb1_m vss nmos_lvt l=21n nfin=2 $ pass gate, two fins for speed
Nsb1t1p wb10 sck sb1_m vdd pmos_lvt l=21n nfin=2 $ pass gate, two fins for speed
Nsb1mp sb1_mb sb1_m vdd vdd pmos_lvt l=21n nfin=2 $ logic, two fins for speed
Nsb1mn sb1_mb sb1_m vss vss nmos_lvt l=21n nfin=2 $ logic, two fins for speed
Nsb1fp sb1_mf sb1_mb vdd vdd pmos_lvt l=21n nfin=1 $ keeper, one fin is enough
Nsb1fn sb1_mf sb1_mb vss vss nmos_lvt l=21n nfin=1 $ keeper, one fin is enough
Nsb1t2n sb1_mf sck sb1_m vss nmos_lvt l=21n nfin=1 $ keeper, one fin is enough
Nsb1t2p sb1_mf sb1_cb sb1_m vdd pmos_lvt l=21n nfin=1 $ keeper, one fin is enough
Nsb1t3n sb1_mb sck sb1_s vss nmos_lvt l=21n nfin=2 $ pass gate, two fins for speed
Nsb1t3p sb1_mb sb1_cb sb1_s vdd pmos_lvt l=21n nfin=2 $ pass gate, two fins for speed
Nsb1qpa erb1 sb1_s vdd vdd pmos_lvt l=21n nfin=2 $ logic, two fins for speed
Nsb1qpb erb1 preb vdd vdd pmos_lvt l=21n nfin=2 $ logic, two fins for speed
Nsb1qna erb1 sb1_s sb1q_x vss nmos_lvt l=21n nfin=2 $ logic, two fins for speed
Nsb1qnb sb1q_x preb vss vss nmos_lvt l=21n nfin=2 $ logic, two fins for speed
Nsb1gp sb1_sf erb1 vdd vdd pmos_lvt l=21n nfin=1 $ keeper, one fin is enough
Nsb1gn sb1_sf erb1 vss vss nmos_lvt l=21n nfin=1 $ keeper, one fin is enough
Nsb1t4n sb1_sf sb1_cb sb1_s vss nmos_lvt l=21n nfin=1 $ keeper, one fin is enough
Nsb1t4p sb1_sf sck sb1_s vdd pmos_lvt l=21n nfin=1 $ keeper, one fin is enough
Nsb2cp sb2_cb sck vdd vdd pmos_lvt l=21n nfin=2 $ logic, two fins for speed
Nsb2cn sb2_cb sck vss vss nmos_lvt l=21n nfin=2 $ logic, two fins for speed
Nsb2t1n wb16 sb2_cb sb2_m vss nmos_lvt l=21n nfin=2 $ pass gate, two fins for speed
Nsb2t1p wb16 sck sb2_m vdd pmos_lvt l=21n nfin=2 $ pass gate, two fins for speed
Nsb2mp sb2_mb sb2_m vdd vdd pmos_lvt l=21n nfin=2 $ logic, two fins for speed
Nsb2mn sb2_mb sb2_m vss vss nmos_lvt l=21n nfin=2 $ logic, two fins for speed
Nsb2fp sb2_mf sb2_mb vdd vdd pmos_lvt l=21n nfin=1 $ keeper, one fin is enough
Nsb2fn sb2_mf sb2_mb vss vss nmos_lvt l=21n nfin=1 $ keeper, one fin is enough
Nsb2t2n sb2_mf sck sb2_m vss nmos_lvt l=21n nfin=1 $ keeper, one fin is enough
Nsb2t2p sb2_mf sb2_cb sb2_m vdd pmos_lvt l=21n nfin=1 $ keeper, one fin is enough
Nsb2t3n sb2_mb sck sb2_s vss nmos_lvt l=21n nfin=2 $ pass gate, two fins for speed
Nsb2t3p sb2_mb sb2_cb sb2_s vdd pmos_lvt l=21n nfin=2 $ pass gate, two fins for speed
Nsb2qpa erb2 sb2_s vdd vdd pmos_lvt l=21n nfin=2 $ logic, two fins for speed
Nsb2qpb erb2 preb vdd vdd pmos_lvt l=21n nfin=2 $ logic, two fins for speed
Nsb2qna erb2 sb2_s sb2q_x vss nmos_lvt l=21n nfin=2 $ logic, two fins for speed
Nsb2qnb sb2q_x preb vss vss nmos_lvt l=21n nfin=2 $ logic, two fins for speed
Nsb2gp sb2_sf erb2 vdd vdd pmos_lvt l=21n nfin=1 $ keeper, one fin is enough
Nsb2gn sb2_sf erb2 vss vss nmos_lvt l=21n nfin=1 $ keeper, one fin is enough
Nsb2t4n sb2_sf sb2_cb sb2_s vss nmos_lvt l=21n nfin=1 $ keeper, one fin is enough
Nsb2t4p sb2_sf sck sb2_s vdd pmos_lvt l=21n nfin=1 $ keeper, one fin is enough

* flags, retimed on the falling edge of ref
No1pa o1_x era1 vdd vdd pmos_lvt l=21n nfin=2 $ logic, two fins for speed
No1pb ok1 erb1 o1_x vdd pmos_lvt l=21n nfin=2 $ logic, two fins for speed
No1na ok1 era1 vss vss nmos_lvt l=21n nfin=2 $ logic, two fins for speed
No1nb ok1 erb1 vss vss nmos_lvt l=21n nfin=2 $ logic, two fins for speed
No2pa o2_x era2 vdd vdd pmos_lvt l=21n nfin=2 $ logic, two fins for speed
No2pb ok2 erb2 o2_x vdd pmos_lvt l=21n nfin=2 $ logic, two fins for speed
No2na ok2 era2 vss vss nmos_lvt l=21n nfin=2 $ logic, two fins for speed
No2nb ok2 erb2 vss vss nmos_lvt l=21n nfin=2 $ logic, two fins for speed
Nh1cp h1_cb refb_h vdd vdd pmos_lvt l=21n nfin=2 $ logic, two fins for speed
Nh1cn h1_cb refb_h vss vss nmos_lvt l=21n nfin=2 $ logic, two fins for speed
Nh1t1n ok1 h1_cb h1_m vss nmos_lvt l=21n nfin=2 $ pass gate, two fins for speed
Nh1t1p ok1 refb_h h1_m vdd pmos_lvt l=21n nfin=2 $ pass gate, two fins for speed
Nh1mp h1_mb h1_m vdd vdd pmos_lvt l=21n nfin=2 $ logic, two fins for speed
Nh1mn h1_mb h1_m vss vss nmos_lvt l=21n nfin=2 $ logic, two fins for speed
Nh1fp h1_mf h1_mb vdd vdd pmos_lvt l=21n nfin=1 $ keeper, one fin is enough
Nh1fn h1_mf h1_mb vss vss nmos_lvt l=21n nfin=1 $ keeper, one fin is enough
Nh1t2n h1_mf refb_h h1_m vss nmos_lvt l=21n nfin=1 $ keeper, one fin is enough
Nh1t2p h1_mf h1_cb h1_m vdd pmos_lvt l=21n nfin=1 $ keeper, one fin is enough
Nh1t3n h1_mb refb_h h1_s vss nmos_lvt l=21n nfin=2 $ pass gate, two fins for speed
Nh1t3p h1_mb h1_cb h1_s vdd pmos_lvt l=21n nfin=2 $ pass gate, two fins for speed
Nh1qp hok1 h1_s vdd vdd pmos_lvt l=21n nfin=2 $ logic, two fins for speed
Nh1qn hok1 h1_s vss vss nmos_lvt l=21n nfin=2 $ logic, two fins for speed
Nh1gp h1_sf hok1 vdd vdd pmos_lvt l=21n nfin=1 $ keeper, one fin is enough
Nh1gn h1_sf hok1 vss vss nmos_lvt l=21n nfin=1 $ keeper, one fin is enough
Nh1t4n h1_sf h1_cb h1_s vss nmos_lvt l=21n nfin=1 $ keeper, one fin is enough
Nh1t4p h1_sf refb_h h1_s vdd pmos_lvt l=21n nfin=1 $ keeper, one fin is enough
Nh2cp h2_cb refb_h vdd vdd pmos_lvt l=21n nfin=2 $ logic, two fins for speed
Nh2cn h2_cb refb_h vss vss nmos_lvt l=21n nfin=2 $ logic, two fins for speed
Nh2t1n ok2 h2_cb h2_m vss nmos_lvt l=21n nfin=2 $ pass gate, two fins for speed
Nh2t1p ok2 refb_h h2_m vdd pmos_lvt l=21n nfin=2 $ pass gate, two fins for speed
Nh2mp h2_mb h2_m vdd vdd pmos_lvt l=21n nfin=2 $ logic, two fins for speed
Nh2mn h2_mb h2_m vss vss nmos_lvt l=21n nfin=2 $ logic, two fins for speed
Nh2fp h2_mf h2_mb vdd vdd pmos_lvt l=21n nfin=1 $ keeper, one fin is enough
Nh2fn h2_mf h2_mb vss vss nmos_lvt l=21n nfin=1 $ keeper, one fin is enough
Nh2t2n h2_mf refb_h h2_m vss nmos_lvt l=21n nfin=1 $ keeper, one fin is enough
Nh2t2p h2_mf h2_cb h2_m vdd pmos_lvt l=21n nfin=1 $ keeper, one fin is enough
Nh2t3n h2_mb refb_h h2_s vss nmos_lvt l=21n nfin=2 $ pass gate, two fins for speed
Nh2t3p h2_mb h2_cb h2_s vdd pmos_lvt l=21n nfin=2 $ pass gate, two fins for speed
Nh2qp hok2 h2_s vdd vdd pmos_lvt l=21n nfin=2 $ logic, two fins for speed
Nh2qn hok2 h2_s vss vss nmos_lvt l=21n nfin=2 $ logic, two fins for speed
Nh2gp h2_sf hok2 vdd vdd pmos_lvt l=21n nfin=1 $ keeper, one fin is enough
Nh2gn h2_sf hok2 vss vss nmos_lvt l=21n nfin=1 $ keeper, one fin is enough
Nh2t4n h2_sf h2_cb h2_s vss nmos_lvt l=21n nfin=1 $ keeper, one fin is enough
Nh2t4p h2_sf refb_h h2_s vdd pmos_lvt l=21n nfin=1 $ keeper, one fin is enough
Nw1p win hok1 vdd vdd pmos_lvt l=21n nfin=2 $ logic, two fins for speed
Nw1n win hok1 vss vss nmos_lvt l=21n nfin=2 $ logic, two fins for speed
Nw2p win2 hok2 vdd vdd pmos_lvt l=21n nfin=2 $ logic, two fins for speed
Nw2n win2 hok2 vss vss nmos_lvt l=21n nfin=2 $ logic, two fins for speed

* wire load
cw0 refb_i vss {cwire}
cw1 ref_i vss {cwire}
cw2 fbb_i vss {cwire}
cw3 fb_i vss {cwire}
cw4 refb_h vss {cwire}
cw5 fbb_d vss {cwire}
cw6 fa_m vss {cwire}
cw7 fa_b vss {cwire}
cw8 rstb vss {cwire}
cw9 fab_x vss {cwire}
cw10 fa_c vss {cwire}
cw11 fa_d vss {cwire}
cw12 faq_x vss {cwire}
cw13 qa vss {cwire}
cw14 rst vss {cwire}
cw15 fa_e vss {cwire}
cw16 fb_m vss {cwire}
cw17 fb_b vss {cwire}
cw18 fbb_x vss {cwire}
cw19 fb_c vss {cwire}
cw20 fb_d vss {cwire}
cw21 fbq_x vss {cwire}
cw22 qb vss {cwire}
cw23 fb_e vss {cwire}
cw24 rs0 vss {cwire}
cw25 rn_x vss {cwire}
cw26 rd1 vss {cwire}
cw27 rd2 vss {cwire}
cw28 re_x vss {cwire}
cw29 up_i vss {cwire}
cw30 upb_i vss {cwire}
cw31 dn_i vss {cwire}
cw32 dnb_i vss {cwire}
cw33 wa1 vss {cwire}
cw34 wa2 vss {cwire}
cw35 wa3 vss {cwire}
cw36 wa4 vss {cwire}
cw37 wa5 vss {cwire}
cw38 wa6 vss {cwire}
cw39 wa7 vss {cwire}
cw40 wa8 vss {cwire}
cw41 wa9 vss {cwire}
cw42 wa10 vss {cwire}
cw43 wa11 vss {cwire}
cw44 wa12 vss {cwire}
cw45 wa13 vss {cwire}
cw46 wa14 vss {cwire}
cw47 wa15 vss {cwire}
cw48 wa16 vss {cwire}
cw49 wb1 vss {cwire}
cw50 wb2 vss {cwire}
cw51 wb3 vss {cwire}
cw52 wb4 vss {cwire}
cw53 wb5 vss {cwire}
cw54 wb6 vss {cwire}
cw55 wb7 vss {cwire}
cw56 wb8 vss {cwire}
cw57 wb9 vss {cwire}
cw58 wb10 vss {cwire}
cw59 wb11 vss {cwire}
cw60 wb12 vss {cwire}
cw61 wb13 vss {cwire}
cw62 wb14 vss {cwire}
cw63 wb15 vss {cwire}
cw64 wb16 vss {cwire}
cw65 sk1 vss {cwire}
cw66 sk2 vss {cwire}
cw67 sck vss {cwire}
cw68 pre1 vss {cwire}
cw69 pre2 vss {cwire}
cw70 preb vss {cwire}
cw71 sa1_cb vss {cwire}
cw72 sa1_m vss {cwire}
cw73 sa1_mb vss {cwire}
cw74 sa1_mf vss {cwire}
cw75 sa1_s vss {cwire}
cw76 era1 vss {cwire}
cw77 sa1q_x vss {cwire}
cw78 sa1_sf vss {cwire}
cw79 sa2_cb vss {cwire}
cw80 sa2_m vss {cwire}
cw81 sa2_mb vss {cwire}
cw82 sa2_mf vss {cwire}
cw83 sa2_s vss {cwire}
cw84 era2 vss {cwire}
cw85 sa2q_x vss {cwire}
cw86 sa2_sf vss {cwire}
cw87 sb1_cb vss {cwire}
cw88 sb1_m vss {cwire}
cw89 sb1_mb vss {cwire}
cw90 sb1_mf vss {cwire}
cw91 sb1_s vss {cwire}
cw92 erb1 vss {cwire}
cw93 sb1q_x vss {cwire}
cw94 sb1_sf vss {cwire}
cw95 sb2_cb vss {cwire}
cw96 sb2_m vss {cwire}
cw97 sb2_mb vss {cwire}
cw98 sb2_mf vss {cwire}
cw99 sb2_s vss {cwire}
cw100 erb2 vss {cwire}
cw101 sb2q_x vss {cwire}
cw102 sb2_sf vss {cwire}
cw103 o1_x vss {cwire}
cw104 ok1 vss {cwire}
cw105 o2_x vss {cwire}
cw106 ok2 vss {cwire}
cw107 h1_cb vss {cwire}
cw108 h1_m vss {cwire}
cw109 h1_mb vss {cwire}
cw110 h1_mf vss {cwire}
cw111 h1_s vss {cwire}
cw112 hok1 vss {cwire}
cw113 h1_sf vss {cwire}
cw114 h2_cb vss {cwire}
cw115 h2_m vss {cwire}
cw116 h2_mb vss {cwire}
cw117 h2_mf vss {cwire}
cw118 h2_s vss {cwire}
cw119 hok2 vss {cwire}
cw120 h2_sf vss {cwire}
.ends
