* pfd: tri-state phase-frequency detector with phase-window flags
.subckt pfd ref fb en up upb dn dnb win win2 vdd vss

* input buffers
Nirp refb_i ref vdd vdd pmos_lvt l=21n nfin=2 asej=4.29e-16 adej=4.29e-16 psej=1.45e-07 pdej=1.45e-07 $ two fins for a sharp clock edge
Nirn refb_i ref vss vss nmos_lvt l=21n nfin=2 asej=4.29e-16 adej=4.29e-16 psej=1.45e-07 pdej=1.45e-07 $ two fins for a sharp clock edge
Nirrp ref_i refb_i vdd vdd pmos_lvt l=21n nfin=2 asej=4.29e-16 adej=4.29e-16 psej=1.45e-07 pdej=1.45e-07 $ two fins for a sharp clock edge
Nirrn ref_i refb_i vss vss nmos_lvt l=21n nfin=2 asej=4.29e-16 adej=4.29e-16 psej=1.45e-07 pdej=1.45e-07 $ two fins for a sharp clock edge
Nifp fbb_i fb vdd vdd pmos_lvt l=21n nfin=2 asej=4.29e-16 adej=4.29e-16 psej=1.45e-07 pdej=1.45e-07 $ two fins for a sharp clock edge
Nifn fbb_i fb vss vss nmos_lvt l=21n nfin=2 asej=4.29e-16 adej=4.29e-16 psej=1.45e-07 pdej=1.45e-07 $ two fins for a sharp clock edge
Niffp fb_i fbb_i vdd vdd pmos_lvt l=21n nfin=2 asej=4.29e-16 adej=4.29e-16 psej=1.45e-07 pdej=1.45e-07 $ two fins for a sharp clock edge
Niffn fb_i fbb_i vss vss nmos_lvt l=21n nfin=2 asej=4.29e-16 adej=4.29e-16 psej=1.45e-07 pdej=1.45e-07 $ two fins for a sharp clock edge
Nihp refb_h ref vdd vdd pmos_lvt l=21n nfin=1 asej=2.145e-16 adej=2.145e-16 psej=7.25e-08 pdej=7.25e-08 $ clocks the flags off the detector's path, one fin so fb needs no dummy
Nihn refb_h ref vss vss nmos_lvt l=21n nfin=1 asej=2.145e-16 adej=2.145e-16 psej=7.25e-08 pdej=7.25e-08 $ clocks the flags off the detector's path, one fin so fb needs no dummy

* up flip-flop
* Single-phase flip-flops with the data input tied high. up_arm charges while the clock is low and
* up_eval falls on its rising edge. After a reset up_arm floats low until the clock falls, which
* leakage allows at 250 MHz.
Nfuap up_armx rst vdd vdd pmos_lvt l=21n nfin=2 asej=4.29e-16 adej=4.29e-16 psej=1.45e-07 pdej=1.45e-07 $ keeps the flop disarmed during reset
Nfubp up_arm ref_i up_armx vdd pmos_lvt l=21n nfin=2 asej=4.29e-16 adej=4.29e-16 psej=1.45e-07 pdej=1.45e-07 $ arms while the clock is low
Nfucn up_arm rst vss vss nmos_lvt l=21n nfin=2 asej=4.29e-16 adej=4.29e-16 psej=1.45e-07 pdej=1.45e-07 $ disarms on reset, two fins for a short reset
Nfudp up_eval up_arm vdd vdd pmos_lvt l=21n nfin=2 asej=4.29e-16 adej=4.29e-16 psej=1.45e-07 pdej=1.45e-07 $ restores up_eval on reset
Nfuen up_eval ref_i up_evalx vss nmos_lvt l=21n nfin=2 asej=4.29e-16 adej=4.29e-16 psej=1.45e-07 pdej=1.45e-07 $ clock next to up_eval, so it shares no charge while armed
Nfufn up_evalx up_arm vss vss nmos_lvt l=21n nfin=2 asej=4.29e-16 adej=4.29e-16 psej=1.45e-07 pdej=1.45e-07 $ evaluates when armed
Nfukp up_eval qa vdd vdd pmos_lvt l=84n nfin=1 asej=2.145e-16 adej=2.145e-16 psej=7.25e-08 pdej=7.25e-08 $ weak keeper, holds up_eval high while the clock is low
Nfugp qa up_eval vdd vdd pmos_lvt l=21n nfin=3 asej=6.435e-16 adej=6.435e-16 psej=2.175e-07 pdej=2.175e-07 $ drives the pump driver, reset gate and line
Nfugn qa up_eval vss vss nmos_lvt l=21n nfin=3 asej=6.435e-16 adej=6.435e-16 psej=2.175e-07 pdej=2.175e-07 $ drives the pump driver, reset gate and line

* down flip-flop
Nfdap dn_armx rst vdd vdd pmos_lvt l=21n nfin=2 asej=4.29e-16 adej=4.29e-16 psej=1.45e-07 pdej=1.45e-07 $ keeps the flop disarmed during reset
Nfdbp dn_arm fb_i dn_armx vdd pmos_lvt l=21n nfin=2 asej=4.29e-16 adej=4.29e-16 psej=1.45e-07 pdej=1.45e-07 $ arms while the clock is low
Nfdcn dn_arm rst vss vss nmos_lvt l=21n nfin=2 asej=4.29e-16 adej=4.29e-16 psej=1.45e-07 pdej=1.45e-07 $ disarms on reset, two fins for a short reset
Nfddp dn_eval dn_arm vdd vdd pmos_lvt l=21n nfin=2 asej=4.29e-16 adej=4.29e-16 psej=1.45e-07 pdej=1.45e-07 $ restores dn_eval on reset
Nfden dn_eval fb_i dn_evalx vss nmos_lvt l=21n nfin=2 asej=4.29e-16 adej=4.29e-16 psej=1.45e-07 pdej=1.45e-07 $ clock next to dn_eval, so it shares no charge while armed
Nfdfn dn_evalx dn_arm vss vss nmos_lvt l=21n nfin=2 asej=4.29e-16 adej=4.29e-16 psej=1.45e-07 pdej=1.45e-07 $ evaluates when armed
Nfdkp dn_eval qb vdd vdd pmos_lvt l=84n nfin=1 asej=2.145e-16 adej=2.145e-16 psej=7.25e-08 pdej=7.25e-08 $ weak keeper, holds dn_eval high while the clock is low
Nfdgp qb dn_eval vdd vdd pmos_lvt l=21n nfin=3 asej=6.435e-16 adej=6.435e-16 psej=2.175e-07 pdej=2.175e-07 $ drives the pump driver, reset gate and line
Nfdgn qb dn_eval vss vss nmos_lvt l=21n nfin=3 asej=6.435e-16 adej=6.435e-16 psej=2.175e-07 pdej=2.175e-07 $ drives the pump driver, reset gate and line

* reset
Nrnpa rs0 qa vdd vdd pmos_lvt l=21n nfin=2 asej=4.29e-16 adej=4.29e-16 psej=1.45e-07 pdej=1.45e-07 $ logic, two fins for speed
Nrnpb rs0 qb vdd vdd pmos_lvt l=21n nfin=2 asej=4.29e-16 adej=4.29e-16 psej=1.45e-07 pdej=1.45e-07 $ logic, two fins for speed
Nrnna rs0 qa rn_x vss nmos_lvt l=21n nfin=2 asej=4.29e-16 adej=4.29e-16 psej=1.45e-07 pdej=1.45e-07 $ logic, two fins for speed
Nrnnb rn_x qb vss vss nmos_lvt l=21n nfin=2 asej=4.29e-16 adej=4.29e-16 psej=1.45e-07 pdej=1.45e-07 $ logic, two fins for speed
Nrd1p rd1 rs0 vdd vdd pmos_lvt l=70n nfin=1 asej=2.145e-16 adej=2.145e-16 psej=7.25e-08 pdej=7.25e-08 $ delay stage, long channel to save stages
Nrd1n rd1 rs0 vss vss nmos_lvt l=70n nfin=1 asej=2.145e-16 adej=2.145e-16 psej=7.25e-08 pdej=7.25e-08 $ delay stage, long channel to save stages
Nrd2p rd2 rd1 vdd vdd pmos_lvt l=70n nfin=1 asej=2.145e-16 adej=2.145e-16 psej=7.25e-08 pdej=7.25e-08 $ delay stage, long channel to save stages
Nrd2n rd2 rd1 vss vss nmos_lvt l=70n nfin=1 asej=2.145e-16 adej=2.145e-16 psej=7.25e-08 pdej=7.25e-08 $ delay stage, long channel to save stages
Nrepa rst rd2 vdd vdd pmos_lvt l=21n nfin=2 asej=4.29e-16 adej=4.29e-16 psej=1.45e-07 pdej=1.45e-07 $ logic, two fins for speed
Nrepb rst en vdd vdd pmos_lvt l=21n nfin=2 asej=4.29e-16 adej=4.29e-16 psej=1.45e-07 pdej=1.45e-07 $ logic, two fins for speed
Nrena rst rd2 re_x vss nmos_lvt l=21n nfin=2 asej=4.29e-16 adej=4.29e-16 psej=1.45e-07 pdej=1.45e-07 $ logic, two fins for speed
Nrenb re_x en vss vss nmos_lvt l=21n nfin=2 asej=4.29e-16 adej=4.29e-16 psej=1.45e-07 pdej=1.45e-07 $ logic, two fins for speed

* pump drive
* The pass gates match one inverter, so each pair switches together. Drivers of the PMOS switches
* pull down harder and those of the NMOS switches pull up harder, so a switch always turns on before
* its partner turns off and the source's drain never collapses.
Nuap up_i qa vdd vdd pmos_lvt l=21n nfin=2 asej=4.29e-16 adej=4.29e-16 psej=1.45e-07 pdej=1.45e-07 $ logic, two fins for speed
Nuan up_i qa vss vss nmos_lvt l=21n nfin=2 asej=4.29e-16 adej=4.29e-16 psej=1.45e-07 pdej=1.45e-07 $ logic, two fins for speed
Nubp up up_i vdd vdd pmos_lvt l=21n nfin=1 asej=2.145e-16 adej=2.145e-16 psej=7.25e-08 pdej=7.25e-08 $ pump switch driver, skewed
Nubn up up_i vss vss nmos_lvt l=21n nfin=4 asej=8.58e-16 adej=8.58e-16 psej=2.9e-07 pdej=2.9e-07 $ pump switch driver, skewed
Nucn qa vdd upb_i vss nmos_lvt l=21n nfin=2 asej=4.29e-16 adej=4.29e-16 psej=1.45e-07 pdej=1.45e-07 $ matches the delay of ua
Nucp qa vss upb_i vdd pmos_lvt l=21n nfin=2 asej=4.29e-16 adej=4.29e-16 psej=1.45e-07 pdej=1.45e-07 $ matches the delay of ua
Nudp upb upb_i vdd vdd pmos_lvt l=21n nfin=1 asej=2.145e-16 adej=2.145e-16 psej=7.25e-08 pdej=7.25e-08 $ pump switch driver, skewed
Nudn upb upb_i vss vss nmos_lvt l=21n nfin=4 asej=8.58e-16 adej=8.58e-16 psej=2.9e-07 pdej=2.9e-07 $ pump switch driver, skewed
Ndap dn_i qb vdd vdd pmos_lvt l=21n nfin=2 asej=4.29e-16 adej=4.29e-16 psej=1.45e-07 pdej=1.45e-07 $ logic, two fins for speed
Ndan dn_i qb vss vss nmos_lvt l=21n nfin=2 asej=4.29e-16 adej=4.29e-16 psej=1.45e-07 pdej=1.45e-07 $ logic, two fins for speed
Ndbp dn dn_i vdd vdd pmos_lvt l=21n nfin=4 asej=8.58e-16 adej=8.58e-16 psej=2.9e-07 pdej=2.9e-07 $ pump switch driver, skewed
Ndbn dn dn_i vss vss nmos_lvt l=21n nfin=1 asej=2.145e-16 adej=2.145e-16 psej=7.25e-08 pdej=7.25e-08 $ pump switch driver, skewed
Ndcn qb vdd dnb_i vss nmos_lvt l=21n nfin=2 asej=4.29e-16 adej=4.29e-16 psej=1.45e-07 pdej=1.45e-07 $ matches the delay of da
Ndcp qb vss dnb_i vdd pmos_lvt l=21n nfin=2 asej=4.29e-16 adej=4.29e-16 psej=1.45e-07 pdej=1.45e-07 $ matches the delay of da
Nddp dnb dnb_i vdd vdd pmos_lvt l=21n nfin=4 asej=8.58e-16 adej=8.58e-16 psej=2.9e-07 pdej=2.9e-07 $ pump switch driver, skewed
Nddn dnb dnb_i vss vss nmos_lvt l=21n nfin=1 asej=2.145e-16 adej=2.145e-16 psej=7.25e-08 pdej=7.25e-08 $ pump switch driver, skewed

* window line
* The line starts on the first edge, the OR of qa and qb, and the samplers read it as the reset starts,
* a fixed delay after the later edge. W and 2W are the tap delays less that delay, and the line uses
* the reset delay's stages, so both track the reset across corners.
Nwopa wo_x qa vdd vdd pmos_lvt l=21n nfin=2 asej=4.29e-16 adej=4.29e-16 psej=1.45e-07 pdej=1.45e-07 $ logic, two fins to match the reset gate
Nwopb wo qb wo_x vdd pmos_lvt l=21n nfin=2 asej=4.29e-16 adej=4.29e-16 psej=1.45e-07 pdej=1.45e-07 $ logic, two fins to match the reset gate
Nwona wo qa vss vss nmos_lvt l=21n nfin=2 asej=4.29e-16 adej=4.29e-16 psej=1.45e-07 pdej=1.45e-07 $ logic, two fins to match the reset gate
Nwonb wo qb vss vss nmos_lvt l=21n nfin=2 asej=4.29e-16 adej=4.29e-16 psej=1.45e-07 pdej=1.45e-07 $ logic, two fins to match the reset gate
Nw1p w1 wo vdd vdd pmos_lvt l=70n nfin=1 asej=2.145e-16 adej=2.145e-16 psej=7.25e-08 pdej=7.25e-08 $ delay stage, same as the reset delay
Nw1n w1 wo vss vss nmos_lvt l=70n nfin=1 asej=2.145e-16 adej=2.145e-16 psej=7.25e-08 pdej=7.25e-08 $ delay stage, same as the reset delay
Nw2p w2 w1 vdd vdd pmos_lvt l=70n nfin=1 asej=2.145e-16 adej=2.145e-16 psej=7.25e-08 pdej=7.25e-08 $ delay stage, same as the reset delay
Nw2n w2 w1 vss vss nmos_lvt l=70n nfin=1 asej=2.145e-16 adej=2.145e-16 psej=7.25e-08 pdej=7.25e-08 $ delay stage, same as the reset delay
Nw3p w3 w2 vdd vdd pmos_lvt l=70n nfin=1 asej=2.145e-16 adej=2.145e-16 psej=7.25e-08 pdej=7.25e-08 $ delay stage, same as the reset delay
Nw3n w3 w2 vss vss nmos_lvt l=70n nfin=1 asej=2.145e-16 adej=2.145e-16 psej=7.25e-08 pdej=7.25e-08 $ delay stage, same as the reset delay
Nw4p w4 w3 vdd vdd pmos_lvt l=70n nfin=1 asej=2.145e-16 adej=2.145e-16 psej=7.25e-08 pdej=7.25e-08 $ delay stage, same as the reset delay
Nw4n w4 w3 vss vss nmos_lvt l=70n nfin=1 asej=2.145e-16 adej=2.145e-16 psej=7.25e-08 pdej=7.25e-08 $ delay stage, same as the reset delay
Nw5p w5 w4 vdd vdd pmos_lvt l=70n nfin=1 asej=2.145e-16 adej=2.145e-16 psej=7.25e-08 pdej=7.25e-08 $ delay stage, same as the reset delay
Nw5n w5 w4 vss vss nmos_lvt l=70n nfin=1 asej=2.145e-16 adej=2.145e-16 psej=7.25e-08 pdej=7.25e-08 $ delay stage, same as the reset delay
Nw6p w6 w5 vdd vdd pmos_lvt l=70n nfin=1 asej=2.145e-16 adej=2.145e-16 psej=7.25e-08 pdej=7.25e-08 $ delay stage, same as the reset delay
Nw6n w6 w5 vss vss nmos_lvt l=70n nfin=1 asej=2.145e-16 adej=2.145e-16 psej=7.25e-08 pdej=7.25e-08 $ delay stage, same as the reset delay
Nw7p w7 w6 vdd vdd pmos_lvt l=70n nfin=1 asej=2.145e-16 adej=2.145e-16 psej=7.25e-08 pdej=7.25e-08 $ delay stage, same as the reset delay
Nw7n w7 w6 vss vss nmos_lvt l=70n nfin=1 asej=2.145e-16 adej=2.145e-16 psej=7.25e-08 pdej=7.25e-08 $ delay stage, same as the reset delay
Nw8p w8 w7 vdd vdd pmos_lvt l=70n nfin=1 asej=2.145e-16 adej=2.145e-16 psej=7.25e-08 pdej=7.25e-08 $ delay stage, same as the reset delay
Nw8n w8 w7 vss vss nmos_lvt l=70n nfin=1 asej=2.145e-16 adej=2.145e-16 psej=7.25e-08 pdej=7.25e-08 $ delay stage, same as the reset delay
Nw9p w9 w8 vdd vdd pmos_lvt l=70n nfin=1 asej=2.145e-16 adej=2.145e-16 psej=7.25e-08 pdej=7.25e-08 $ delay stage, same as the reset delay
Nw9n w9 w8 vss vss nmos_lvt l=70n nfin=1 asej=2.145e-16 adej=2.145e-16 psej=7.25e-08 pdej=7.25e-08 $ delay stage, same as the reset delay

* flag clocks
Nkdp refd refb_h vdd vdd pmos_lvt l=21n nfin=1 asej=2.145e-16 adej=2.145e-16 psej=7.25e-08 pdej=7.25e-08 $ logic, minimum
Nkdn refd refb_h vss vss nmos_lvt l=21n nfin=1 asej=2.145e-16 adej=2.145e-16 psej=7.25e-08 pdej=7.25e-08 $ logic, minimum
Nkpp pre refd vdd vdd pmos_lvt l=21n nfin=1 asej=2.145e-16 adej=2.145e-16 psej=7.25e-08 pdej=7.25e-08 $ logic, minimum
Nkpn pre refd vss vss nmos_lvt l=21n nfin=1 asej=2.145e-16 adej=2.145e-16 psej=7.25e-08 pdej=7.25e-08 $ logic, minimum

* window samplers
* s1 and s2 are preset to an error while ref is low, one gate after the masters below close. A reset
* that starts while the tap is still low sets them, so a cycle with no reset keeps the error.
Ns1ap s1_u rs0 vdd vdd pmos_lvt l=21n nfin=2 asej=4.29e-16 adej=4.29e-16 psej=1.45e-07 pdej=1.45e-07 $ samples as the reset starts
Ns1bp s1 w5 s1_u vdd pmos_lvt l=21n nfin=2 asej=4.29e-16 adej=4.29e-16 psej=1.45e-07 pdej=1.45e-07 $ tap next to s1 against charge sharing
Ns1cn s1 pre vss vss nmos_lvt l=21n nfin=1 asej=2.145e-16 adej=2.145e-16 psej=7.25e-08 pdej=7.25e-08 $ preset, minimum
Ns1dp s1 s1b vdd vdd pmos_lvt l=84n nfin=1 asej=2.145e-16 adej=2.145e-16 psej=7.25e-08 pdej=7.25e-08 $ weak keeper, the preset overrides it
Ns1fn s1 rs0 s1_l vss nmos_lvt l=21n nfin=1 asej=2.145e-16 adej=2.145e-16 psej=7.25e-08 pdej=7.25e-08 $ keeper, released while sampling
Ns1gn s1_l s1b vss vss nmos_lvt l=21n nfin=1 asej=2.145e-16 adej=2.145e-16 psej=7.25e-08 pdej=7.25e-08 $ keeper, minimum
Ns1hp s1b s1 vdd vdd pmos_lvt l=21n nfin=1 asej=2.145e-16 adej=2.145e-16 psej=7.25e-08 pdej=7.25e-08 $ keeper, minimum
Ns1hn s1b s1 vss vss nmos_lvt l=21n nfin=1 asej=2.145e-16 adej=2.145e-16 psej=7.25e-08 pdej=7.25e-08 $ keeper, minimum
Ns2ap s2_u rs0 vdd vdd pmos_lvt l=21n nfin=2 asej=4.29e-16 adej=4.29e-16 psej=1.45e-07 pdej=1.45e-07 $ samples as the reset starts
Ns2bp s2 w9 s2_u vdd pmos_lvt l=21n nfin=2 asej=4.29e-16 adej=4.29e-16 psej=1.45e-07 pdej=1.45e-07 $ tap next to s2 against charge sharing
Ns2cn s2 pre vss vss nmos_lvt l=21n nfin=1 asej=2.145e-16 adej=2.145e-16 psej=7.25e-08 pdej=7.25e-08 $ preset, minimum
Ns2dp s2 s2b vdd vdd pmos_lvt l=84n nfin=1 asej=2.145e-16 adej=2.145e-16 psej=7.25e-08 pdej=7.25e-08 $ weak keeper, the preset overrides it
Ns2fn s2 rs0 s2_l vss nmos_lvt l=21n nfin=1 asej=2.145e-16 adej=2.145e-16 psej=7.25e-08 pdej=7.25e-08 $ keeper, released while sampling
Ns2gn s2_l s2b vss vss nmos_lvt l=21n nfin=1 asej=2.145e-16 adej=2.145e-16 psej=7.25e-08 pdej=7.25e-08 $ keeper, minimum
Ns2hp s2b s2 vdd vdd pmos_lvt l=21n nfin=1 asej=2.145e-16 adej=2.145e-16 psej=7.25e-08 pdej=7.25e-08 $ keeper, minimum
Ns2hn s2b s2 vss vss nmos_lvt l=21n nfin=1 asej=2.145e-16 adej=2.145e-16 psej=7.25e-08 pdej=7.25e-08 $ keeper, minimum

* flags, retimed on the falling edge of ref
* Clocked-inverter master and slave with the clock devices next to the outputs. The slave's output
* floats while ref is high, so an inverter drives the pin. While en is low both latches hold an error.
Nm1ap m1_u s1 vdd vdd pmos_lvt l=21n nfin=1 asej=2.145e-16 adej=2.145e-16 psej=7.25e-08 pdej=7.25e-08 $ master, open while ref is high
Nm1bp m1 refb_h m1_u vdd pmos_lvt l=21n nfin=1 asej=2.145e-16 adej=2.145e-16 psej=7.25e-08 pdej=7.25e-08 $ master, open while ref is high
Nm1cn m1 refd m1_d vss nmos_lvt l=21n nfin=1 asej=2.145e-16 adej=2.145e-16 psej=7.25e-08 pdej=7.25e-08 $ master, open while ref is high
Nm1dn m1_d s1 vss vss nmos_lvt l=21n nfin=1 asej=2.145e-16 adej=2.145e-16 psej=7.25e-08 pdej=7.25e-08 $ master, open while ref is high
Nm1ep m1 en vdd vdd pmos_lvt l=21n nfin=1 asej=2.145e-16 adej=2.145e-16 psej=7.25e-08 pdej=7.25e-08 $ holds an error while en is low, so m1 starts defined
Nl1ap l1_u m1 vdd vdd pmos_lvt l=21n nfin=1 asej=2.145e-16 adej=2.145e-16 psej=7.25e-08 pdej=7.25e-08 $ slave, open while ref is low
Nl1bp l1 refd l1_u vdd pmos_lvt l=21n nfin=1 asej=2.145e-16 adej=2.145e-16 psej=7.25e-08 pdej=7.25e-08 $ slave, open while ref is low
Nl1cn l1 refb_h l1_d vss nmos_lvt l=21n nfin=1 asej=2.145e-16 adej=2.145e-16 psej=7.25e-08 pdej=7.25e-08 $ slave, open while ref is low
Nl1dn l1_d m1 vss vss nmos_lvt l=21n nfin=1 asej=2.145e-16 adej=2.145e-16 psej=7.25e-08 pdej=7.25e-08 $ slave, open while ref is low
No1p win l1 vdd vdd pmos_lvt l=21n nfin=1 asej=2.145e-16 adej=2.145e-16 psej=7.25e-08 pdej=7.25e-08 $ output, minimum
No1n win l1 vss vss nmos_lvt l=21n nfin=1 asej=2.145e-16 adej=2.145e-16 psej=7.25e-08 pdej=7.25e-08 $ output, minimum
Nm2ap m2_u s2 vdd vdd pmos_lvt l=21n nfin=1 asej=2.145e-16 adej=2.145e-16 psej=7.25e-08 pdej=7.25e-08 $ master, open while ref is high
Nm2bp m2 refb_h m2_u vdd pmos_lvt l=21n nfin=1 asej=2.145e-16 adej=2.145e-16 psej=7.25e-08 pdej=7.25e-08 $ master, open while ref is high
Nm2cn m2 refd m2_d vss nmos_lvt l=21n nfin=1 asej=2.145e-16 adej=2.145e-16 psej=7.25e-08 pdej=7.25e-08 $ master, open while ref is high
Nm2dn m2_d s2 vss vss nmos_lvt l=21n nfin=1 asej=2.145e-16 adej=2.145e-16 psej=7.25e-08 pdej=7.25e-08 $ master, open while ref is high
Nm2ep m2 en vdd vdd pmos_lvt l=21n nfin=1 asej=2.145e-16 adej=2.145e-16 psej=7.25e-08 pdej=7.25e-08 $ holds an error while en is low, so m2 starts defined
Nl2ap l2_u m2 vdd vdd pmos_lvt l=21n nfin=1 asej=2.145e-16 adej=2.145e-16 psej=7.25e-08 pdej=7.25e-08 $ slave, open while ref is low
Nl2bp l2 refd l2_u vdd pmos_lvt l=21n nfin=1 asej=2.145e-16 adej=2.145e-16 psej=7.25e-08 pdej=7.25e-08 $ slave, open while ref is low
Nl2cn l2 refb_h l2_d vss nmos_lvt l=21n nfin=1 asej=2.145e-16 adej=2.145e-16 psej=7.25e-08 pdej=7.25e-08 $ slave, open while ref is low
Nl2dn l2_d m2 vss vss nmos_lvt l=21n nfin=1 asej=2.145e-16 adej=2.145e-16 psej=7.25e-08 pdej=7.25e-08 $ slave, open while ref is low
No2p win2 l2 vdd vdd pmos_lvt l=21n nfin=1 asej=2.145e-16 adej=2.145e-16 psej=7.25e-08 pdej=7.25e-08 $ output, minimum
No2n win2 l2 vss vss nmos_lvt l=21n nfin=1 asej=2.145e-16 adej=2.145e-16 psej=7.25e-08 pdej=7.25e-08 $ output, minimum

* flag clear
* Placed after every other device, so that the mismatch draws of the devices above keep their order.
Nenbn enb en vss vss nmos_lvt l=21n nfin=1 asej=2.145e-16 adej=2.145e-16 psej=7.25e-08 pdej=7.25e-08 $ clears the flag slaves, static
Nenbp enb en vdd vdd pmos_lvt l=21n nfin=1 asej=2.145e-16 adej=2.145e-16 psej=7.25e-08 pdej=7.25e-08 $ as above
Nl1en l1 enb vss vss nmos_lvt l=21n nfin=1 asej=2.145e-16 adej=2.145e-16 psej=7.25e-08 pdej=7.25e-08 $ holds the error from m1 while en is low, so l1 starts defined with ref high
Nl2en l2 enb vss vss nmos_lvt l=21n nfin=1 asej=2.145e-16 adej=2.145e-16 psej=7.25e-08 pdej=7.25e-08 $ as l1

* wire load
cw0 refb_i vss {cwire}
cw1 ref_i vss {cwire}
cw2 fbb_i vss {cwire}
cw3 fb_i vss {cwire}
cw4 refb_h vss {cwire}
cw5 up_armx vss {cwire}
cw6 rst vss {cwire}
cw7 up_arm vss {cwire}
cw8 up_eval vss {cwire}
cw9 up_evalx vss {cwire}
cw10 qa vss {cwire}
cw11 dn_armx vss {cwire}
cw12 dn_arm vss {cwire}
cw13 dn_eval vss {cwire}
cw14 dn_evalx vss {cwire}
cw15 qb vss {cwire}
cw16 rs0 vss {cwire}
cw17 rn_x vss {cwire}
cw18 rd1 vss {cwire}
cw19 rd2 vss {cwire}
cw20 re_x vss {cwire}
cw21 up_i vss {cwire}
cw22 upb_i vss {cwire}
cw23 dn_i vss {cwire}
cw24 dnb_i vss {cwire}
cw25 wo_x vss {cwire}
cw26 wo vss {cwire}
cw27 w1 vss {cwire}
cw28 w2 vss {cwire}
cw29 w3 vss {cwire}
cw30 w4 vss {cwire}
cw31 w5 vss {cwire}
cw32 w6 vss {cwire}
cw33 w7 vss {cwire}
cw34 w8 vss {cwire}
cw35 w9 vss {cwire}
cw36 refd vss {cwire}
cw37 pre vss {cwire}
cw38 s1_u vss {cwire}
cw39 s1 vss {cwire}
cw40 s1b vss {cwire}
cw41 s1_l vss {cwire}
cw42 s2_u vss {cwire}
cw43 s2 vss {cwire}
cw44 s2b vss {cwire}
cw45 s2_l vss {cwire}
cw46 m1_u vss {cwire}
cw47 m1 vss {cwire}
cw48 m1_d vss {cwire}
cw49 l1_u vss {cwire}
cw50 l1 vss {cwire}
cw51 l1_d vss {cwire}
cw52 m2_u vss {cwire}
cw53 m2 vss {cwire}
cw54 m2_d vss {cwire}
cw55 l2_u vss {cwire}
cw56 l2 vss {cwire}
cw57 l2_d vss {cwire}
cw58 enb vss {cwire}
.ends
