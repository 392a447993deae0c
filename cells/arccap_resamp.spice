* =============================================================================
* arccap_resamp.spice  --  residue amplifier with T-switch reset
* =============================================================================

* -----------------------------------------------------------------------------
* Feedback network: C2, T-switch reset, RST complement, wire loads
* -----------------------------------------------------------------------------

.subckt arccap_resamp_network SENSE RES VREF RST VDD VSS

* C2, four unit cells, bottom plate on the driven RES side
* unit cell of the coarse CDAC, so the gain of 16 is a ratio of equal cells
XC2A SENSE RES sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1 MF=1 m=1
XC2B SENSE RES sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1 MF=1 m=1
XC2C SENSE RES sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1 MF=1 m=1
XC2D SENSE RES sky130_fd_pr__cap_mim_m3_1 W=2.1 L=2.1 MF=1 m=1

* RST complement
* minimum inverter, it drives only the p gates of the T-switch
XRSTINVN RSTB RST VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1
+ ad='0.42*0.29' as='0.42*0.29' pd='2*(0.42+0.29)' ps='2*(0.42+0.29)' nrd='0.29/0.42' nrs='0.29/0.42'
XRSTINVP RSTB RST VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1
+ ad='1*0.29' as='1*0.29' pd='2*(1+0.29)' ps='2*(1+0.29)' nrd='0.29/1' nrs='0.29/1'

* T-switch, RES side
* lvt pair for 0.8 V of drive at 0.9 V. Kept small on purpose: with 2.3 pF on
* SENSE the two switches form a pole near 40 MHz that filters output-stage noise
* before it is frozen on SENSE, at the cost of some reset phase margin.
XS1N RES RST MID VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1.5 nf=1
+ ad='1.5*0.29' as='1.5*0.29' pd='2*(1.5+0.29)' ps='2*(1.5+0.29)' nrd='0.29/1.5' nrs='0.29/1.5'
XS1P RES RSTB MID VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=3 nf=1
+ ad='3*0.29' as='3*0.29' pd='2*(3+0.29)' ps='2*(3+0.29)' nrd='0.29/3' nrs='0.29/3'

* T-switch, SENSE side
* same size as the RES side; small charge injection onto SENSE
XS2N MID RST SENSE VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1.5 nf=1
+ ad='1.5*0.29' as='1.5*0.29' pd='2*(1.5+0.29)' ps='2*(1.5+0.29)' nrd='0.29/1.5' nrs='0.29/1.5'
XS2P MID RSTB SENSE VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=3 nf=1
+ ad='3*0.29' as='3*0.29' pd='2*(3+0.29)' ps='2*(3+0.29)' nrd='0.29/3' nrs='0.29/3'

* T-switch middle node to VREF while open
* small: it only holds MID so that no device of the open switch sees RES to SENSE
XS3N MID RSTB VREF VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1 nf=1
+ ad='1*0.29' as='1*0.29' pd='2*(1+0.29)' ps='2*(1+0.29)' nrd='0.29/1' nrs='0.29/1'
XS3P MID RST VREF VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=2 nf=1
+ ad='2*0.29' as='2*0.29' pd='2*(2+0.29)' ps='2*(2+0.29)' nrd='0.29/2' nrs='0.29/2'

* estimated wire loads
* op-amp input and output to C2 and the T-switch, about 100 um each
CWIRESENSE SENSE VSS 10f
CWIRERES   RES   VSS 10f
CWIREMID   MID   VSS 2f

.ends arccap_resamp_network

* -----------------------------------------------------------------------------
* Residue amplifier
* -----------------------------------------------------------------------------

* The op-amp output OUT and the feedback side RES are separate ports, joined
* by the level above, so that a bench can open the loop between them.
.subckt arccap_resamp SENSE RES OUT VREF RST MIL VBN VBNC VDD VSS
XNETWORK SENSE RES VREF RST VDD VSS arccap_resamp_network
XAMP     VREF SENSE OUT MIL VBN VBNC VDD VSS arccap_opamp
.ends arccap_resamp
