* =============================================================================
* amp_fixture.inc  --  residue amplifier surroundings as in the core
* =============================================================================

* The bench supplies VREFIN, the RSTIN, MILIN and SMPIN controls and the
* residue amplifier itself.
.param refnoisy=1

* -----------------------------------------------------------------------------
* Supplies and bias
* -----------------------------------------------------------------------------

VDD     VDD    0      {vdd}
VSS     VSS    0      0
IBENCH  VDD    IBIAS  10u
XBIAS   IBIAS VBN VBNC VDD VSS arccap_bias

* -----------------------------------------------------------------------------
* Reference
* -----------------------------------------------------------------------------

* bench reference through 1 kohm onto 20 pF of MIM, as in the core
RREF    VREFIN VREF   1k noisy={refnoisy}
XCREF0  VREF VSS sky130_fd_pr__cap_mim_m3_1 W=50 L=50 MF=1 m=1
XCREF1  VREF VSS sky130_fd_pr__cap_mim_m3_1 W=50 L=50 MF=1 m=1
XCREF2  VREF VSS sky130_fd_pr__cap_mim_m3_1 W=50 L=50 MF=1 m=1
XCREF3  VREF VSS sky130_fd_pr__cap_mim_m3_1 W=50 L=50 MF=1 m=1

* -----------------------------------------------------------------------------
* Interface buffers
* -----------------------------------------------------------------------------

XBUFRST RSTIN VSS VSS VDD VDD RST sky130_fd_sc_hd__buf_2
XBUFMIL MILIN VSS VSS VDD VDD MIL sky130_fd_sc_hd__buf_2
XBUFSMP SMPIN VSS VSS VDD VDD SMP sky130_fd_sc_hd__buf_2

* -----------------------------------------------------------------------------
* Summing node: sensor, pad parasitic, coarse CDAC in its reset state
* -----------------------------------------------------------------------------

CSENSOR EXC    SENSE  500f
CPAD    SENSE  VSS    1p
CEXC    EXC    VSS    1p
XBRIDGE SENSE EXC VSS VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VSS VDD VDD VSS arccap_bridge

* -----------------------------------------------------------------------------
* Fine CDAC at code 128 and comparator input
* -----------------------------------------------------------------------------

XFINE   RES TOP SMP VDD VSS VSS VSS VSS VSS VSS VSS VDD VSS arccap_finedac
XCOMP   TOP VREF VSS CMPOUT VDD VSS arccap_comparator
XWIRES  SENSE RES TOP VREF EXC CMPOUT VSS arccap_wires
