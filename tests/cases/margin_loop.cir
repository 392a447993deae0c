* =============================================================================
* margin_loop.cir  --  two-pole loop of controlled sources
* =============================================================================

* Loop gain 1000 / ((1 + s/p1)(1 + s/p2)) with p1 at 1 kHz and p2 at 1 MHz,
* broken between AOUT and RES. RIN loads the break, so the voltage and current
* ratios both differ from the loop gain. A negative first resistor puts p1 in
* the right half plane, and the sign of its transconductance keeps the loop
* negative at DC.
.param gfirst=1m rfirst=100k gsecond=1m

GFIRST  0     MID   RES  0  {gfirst}
RFIRST  MID   0     {rfirst}
CFIRST  MID   0     1.59155n
GSECOND AOUT  0     MID  0  {gsecond}
RSECOND AOUT  0     20k
CSECOND AOUT  0     15.9155p
RIN     RES   0     20k

VINJ    RES   AOUT  dc 0 ac 0
IINJ    0     AOUT  dc 0 ac 0
