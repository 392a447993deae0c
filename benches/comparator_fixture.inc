* =============================================================================
* comparator_fixture.inc  --  StrongARM with its core inputs and clock
* =============================================================================

.param offset=0

* ---------------------------------------------------------------- supplies

Vdd   vdd 0 {vdd}
Vss   vss 0 0

* ---------------------------------------------------------------- clock

* one decision at 20 ns, through 50 ohm into the driving buffer as CMPCLK
* reaches the comparator in the core
Vclk  clksrc vss PULSE(0 {vdd} 20n 2n 2n 498n 1000n)
Rclk  clksrc clkin 50
Cclk  clkin vss 2p
Xclk  clkin vss vss vdd vdd clk sky130_fd_sc_hd__buf_2
Cwire clk vss 10f

* ---------------------------------------------------------------- inputs

* INP is the top plate (1.35 pF) and INN the reference with its 20 pF, each
* through 1 kohm from a bench source
Vref  refsrc vss 0.9
Rref  refsrc inn 1k
Cref  inn vss 20p
Vinp  insrc vss {0.9 + offset}
Rinp  insrc inp 1k
Cinp  inp vss 1.35p

* ---------------------------------------------------------------- comparator

Xdut  inp inn clk out vdd vss arccap_comparator
Xload out vss vss vdd vdd outbuf sky130_fd_sc_hd__buf_2
