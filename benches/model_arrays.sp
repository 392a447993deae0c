model_arrays -- coarse CDAC charges and fine CDAC steps for the model
* =============================================================================
* model_arrays.sp  --  bridge charges and fine CDAC steps
* =============================================================================

.option num_threads=1 bypass=1 reltol=3e-4
.include header.spice
.include cells.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include $ROOT/cells/arccap_wires.spice

* ---------------------------------------------------------------- supplies and reference

Vdd     VDD     0      {vdd}
Vss     VSS     0      0
Vrefin  vref_in VSS    0.9
Rref    vref_in vref   1k

* SENSE and the far plate of the sensor are held at VREF by ideal sources,
* which measure the charge of each edge and are no part of the converter.
* The current of VHOLD is integrated on 1 F, so that the charge is the
* simulator's own and not a sum over time points.
Vhold   sense   VSS    0.9
Vreturn return  VSS    0.9
Csensor exc     return 500f
Cexc    exc     VSS    1p
Fcharge VSS     charge Vhold 1
Ccharge charge  VSS    1
Rcharge charge  VSS    1e12

* ---------------------------------------------------------------- control lines

* Reset levels first, then one line moves every 40 ns with a 1 ns edge into
* the kit buffer that drives it in the core.
*   20 ns   EXCITE 0 -> 1
*   60 ns   T[6] 1 -> 0, then T[5] to T[0], B[2] to B[0] and HALF, 40 ns apart
*   500 ns  CALUP 0 -> 1
*   540 ns  CALDN 1 -> 0
Vexcite src_excite VSS pwl(0 0 20n 0 21n {vdd})
Vt6     src_t6     VSS pwl(0 {vdd} 60n {vdd} 61n 0)
Vt5     src_t5     VSS pwl(0 {vdd} 100n {vdd} 101n 0)
Vt4     src_t4     VSS pwl(0 {vdd} 140n {vdd} 141n 0)
Vt3     src_t3     VSS pwl(0 {vdd} 180n {vdd} 181n 0)
Vt2     src_t2     VSS pwl(0 {vdd} 220n {vdd} 221n 0)
Vt1     src_t1     VSS pwl(0 {vdd} 260n {vdd} 261n 0)
Vt0     src_t0     VSS pwl(0 {vdd} 300n {vdd} 301n 0)
Vb2     src_b2     VSS pwl(0 {vdd} 340n {vdd} 341n 0)
Vb1     src_b1     VSS pwl(0 {vdd} 380n {vdd} 381n 0)
Vb0     src_b0     VSS pwl(0 {vdd} 420n {vdd} 421n 0)
Vhalf   src_half   VSS pwl(0 {vdd} 460n {vdd} 461n 0)
Vcalup  src_calup  VSS pwl(0 0 500n 0 501n {vdd})
Vcaldn  src_caldn  VSS pwl(0 {vdd} 540n {vdd} 541n 0)

* Fine CDAC from code 128 with SMP closed onto RES. SMP opens at 20 ns and
* the bits move one at a time with TOP floating, F[7] first.
*   60 ns   F[7] 1 -> 0
*   100 ns  F[6] 0 -> 1, then F[5] to F[0], 40 ns apart
Vsmp    src_smp    VSS pwl(0 {vdd} 20n {vdd} 21n 0)
Vf7     src_f7     VSS pwl(0 {vdd} 60n {vdd} 61n 0)
Vf6     src_f6     VSS pwl(0 0 100n 0 101n {vdd})
Vf5     src_f5     VSS pwl(0 0 140n 0 141n {vdd})
Vf4     src_f4     VSS pwl(0 0 180n 0 181n {vdd})
Vf3     src_f3     VSS pwl(0 0 220n 0 221n {vdd})
Vf2     src_f2     VSS pwl(0 0 260n 0 261n {vdd})
Vf1     src_f1     VSS pwl(0 0 300n 0 301n {vdd})
Vf0     src_f0     VSS pwl(0 0 340n 0 341n {vdd})
Vcmpclk src_cmpclk VSS 0

* ---------------------------------------------------------------- interface cells

xbuf_excite src_excite VSS VSS VDD VDD excite_b sky130_fd_sc_hd__buf_2
xbuf_t6     src_t6     VSS VSS VDD VDD t_6_b    sky130_fd_sc_hd__buf_2
xbuf_t5     src_t5     VSS VSS VDD VDD t_5_b    sky130_fd_sc_hd__buf_2
xbuf_t4     src_t4     VSS VSS VDD VDD t_4_b    sky130_fd_sc_hd__buf_2
xbuf_t3     src_t3     VSS VSS VDD VDD t_3_b    sky130_fd_sc_hd__buf_2
xbuf_t2     src_t2     VSS VSS VDD VDD t_2_b    sky130_fd_sc_hd__buf_2
xbuf_t1     src_t1     VSS VSS VDD VDD t_1_b    sky130_fd_sc_hd__buf_2
xbuf_t0     src_t0     VSS VSS VDD VDD t_0_b    sky130_fd_sc_hd__buf_2
xbuf_b2     src_b2     VSS VSS VDD VDD b_2_b    sky130_fd_sc_hd__buf_2
xbuf_b1     src_b1     VSS VSS VDD VDD b_1_b    sky130_fd_sc_hd__buf_2
xbuf_b0     src_b0     VSS VSS VDD VDD b_0_b    sky130_fd_sc_hd__buf_2
xbuf_half   src_half   VSS VSS VDD VDD half_b   sky130_fd_sc_hd__buf_2
xbuf_calup  src_calup  VSS VSS VDD VDD calup_b  sky130_fd_sc_hd__buf_2
xbuf_caldn  src_caldn  VSS VSS VDD VDD caldn_b  sky130_fd_sc_hd__buf_2
xbuf_smp    src_smp    VSS VSS VDD VDD smp_b    sky130_fd_sc_hd__buf_2
xbuf_f7     src_f7     VSS VSS VDD VDD f_7_b    sky130_fd_sc_hd__buf_2
xbuf_f6     src_f6     VSS VSS VDD VDD f_6_b    sky130_fd_sc_hd__buf_2
xbuf_f5     src_f5     VSS VSS VDD VDD f_5_b    sky130_fd_sc_hd__buf_2
xbuf_f4     src_f4     VSS VSS VDD VDD f_4_b    sky130_fd_sc_hd__buf_2
xbuf_f3     src_f3     VSS VSS VDD VDD f_3_b    sky130_fd_sc_hd__buf_2
xbuf_f2     src_f2     VSS VSS VDD VDD f_2_b    sky130_fd_sc_hd__buf_2
xbuf_f1     src_f1     VSS VSS VDD VDD f_1_b    sky130_fd_sc_hd__buf_2
xbuf_f0     src_f0     VSS VSS VDD VDD f_0_b    sky130_fd_sc_hd__buf_2
xbuf_cmpclk src_cmpclk VSS VSS VDD VDD cmpclk_b sky130_fd_sc_hd__buf_2
xbuf_cmp    cmp_raw    VSS VSS VDD VDD cmp      sky130_fd_sc_hd__buf_2

* ---------------------------------------------------------------- blocks

* RES comes from a bench source here: with SMP open it only sets where TOP
* starts, and the pedestal with the amplifier on RES is taken by the settling
* deck.
Vres    res_in  VSS    0.9
Rres    res_in  res    100
xbridge sense exc excite_b t_6_b t_5_b t_4_b t_3_b t_2_b t_1_b t_0_b b_2_b b_1_b b_0_b
+ half_b calup_b caldn_b VDD VSS arccap_bridge
xfinedac res top smp_b f_7_b f_6_b f_5_b f_4_b f_3_b f_2_b f_1_b f_0_b VDD VSS arccap_finedac
xcomp   top vref cmpclk_b cmp_raw VDD VSS arccap_comparator
xwires  sense res top vref exc cmp_raw VSS arccap_wires

.control
set num_threads=1
save v(vdd) v(top) v(exc) v(charge)
tran 1n 600n 0 5n
set failed = 0

* supply
let supply = -1
meas tran supply find v(vdd) at=10n
if supply > 0
  echo vdd_v = $&supply
else
  echo "Error: model_arrays: no supply read"
  set failed = 1
end

* EXC swing
let exc_before = -1
let exc_after = -1
meas tran exc_before find v(exc) at=15n
meas tran exc_after find v(exc) at=55n
if exc_before = -1 or exc_after = -1
  echo "Error: model_arrays: no EXC level read"
  set failed = 1
else
  let swing = exc_after - exc_before
  echo excite_swing_v = $&swing
end

* charge into SENSE, 5 ns before to 35 ns after each edge
let edge = 20n
foreach line excite t6 t5 t4 t3 t2 t1 t0 b2 b1 b0 half calup caldn
  let from = edge - 5n
  let to = edge + 35n
  let charge_before = 1e30
  let charge_after = 1e30
  meas tran charge_before find v(charge) at=$&from
  meas tran charge_after find v(charge) at=$&to
  if charge_before = 1e30 or charge_after = 1e30
    echo "Error: model_arrays: no charge read for $line"
    set failed = 1
  else
    let charge_fc = (charge_after - charge_before)*1e15
    echo {$line}_charge_fc = $&charge_fc
  end
  let edge = edge + 40n
end

* TOP move of each fine bit, 2 ns before to 35 ns after its edge
let edge = 60n
let sign = -1
foreach bit 7 6 5 4 3 2 1 0
  let from = edge - 2n
  let to = edge + 35n
  let top_before = 1e30
  let top_after = 1e30
  meas tran top_before find v(top) at=$&from
  meas tran top_after find v(top) at=$&to
  if top_before = 1e30 or top_after = 1e30
    echo "Error: model_arrays: no TOP level read for F[$bit]"
    set failed = 1
  else
    let step = sign*(top_after - top_before)
    echo f{$bit}_step_v = $&step
  end
  let sign = 1
  let edge = edge + 40n
end

if $failed
  quit 1
end
.endc

.end
