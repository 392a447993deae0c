* =============================================================================
* converter_unit.spice  --  one converter with its bench sensor and bridges
* =============================================================================

* Event-driven ports first: the sequencer's 41 lines of this converter in the
* bank's order, then its comparator input. The unit has its own supply so
* that each converter's power can be read apart.

.subckt converter_unit
+ rst mil exc t6 t5 t4 t3 t2 t1 t0 b2 b1 b0 half calup caldn smp
+ f7 f6 f5 f4 f3 f2 f1 f0 cmpclk
+ c12 c11 c10 c9 c8 c7 c6 c5 c4 c3 c2 c1 c0 done over
+ cmpd vsup gnd
+ cs=250f

* ---------------------------------------------------------------- sequencer outputs

adrive [rst mil exc t6 t5 t4 t3 t2 t1 t0 b2 b1 b0 half calup caldn smp
+ f7 f6 f5 f4 f3 f2 f1 f0 cmpclk]
+ [a_rst a_mil a_exc a_t6 a_t5 a_t4 a_t3 a_t2 a_t1 a_t0 a_b2 a_b1 a_b0
+ a_half a_calup a_caldn a_smp a_f7 a_f6 a_f5 a_f4 a_f3 a_f2 a_f1 a_f0
+ a_cmpclk] logic_out
adata [c12 c11 c10 c9 c8 c7 c6 c5 c4 c3 c2 c1 c0 done over]
+ [code12 code11 code10 code9 code8 code7 code6 code5 code4 code3 code2 code1
+ code0 done_a over_a] logic_out
areturn [cmp] [cmpd] logic_in

* ---------------------------------------------------------------- converter

xcore sense exc_pin vref ibias
+ a_rst a_mil a_exc a_t6 a_t5 a_t4 a_t3 a_t2 a_t1 a_t0 a_b2 a_b1 a_b0
+ a_half a_calup a_caldn a_smp a_f7 a_f6 a_f5 a_f4 a_f3 a_f2 a_f1 a_f0
+ a_cmpclk cmp vsup gnd arccap_core

* ---------------------------------------------------------------- sensor

* MEMS sensor from EXC to SENSE, with 1 pF of parasitic on each pin
csensor exc_pin sense {cs}
csense  sense   gnd   1p
cexc    exc_pin gnd   1p

* ---------------------------------------------------------------- bench reference and bias

* The bias current is drawn from the converter's own supply, so the bench's
* power figure counts it. The reference has a source of its own.
vref    vref_source gnd 0.9
rref    vref_source vref 1k
ibias   vsup ibias 10u

.ends converter_unit

* ---------------------------------------------------------------- bridge models

.model logic_out dac_bridge out_low=0 out_high={vdd} t_rise=1n t_fall=1n
.model logic_in  adc_bridge in_low={0.5*vdd} in_high={0.5*vdd}
