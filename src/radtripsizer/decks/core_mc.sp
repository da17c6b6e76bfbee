core Monte Carlo: balance VIN of the generated core for fixed seeds
* ------------------------------------------------------------------------------
* core_mc.sp    Core balance VIN for each Monte Carlo seed
* ------------------------------------------------------------------------------
.lib cornerHBT.lib hbt_typ_mismatch
.lib cornerRES.lib res_typ
.include @NETLIST@

* Options go on cards because reset drops those set in .control. KLU is used
* because Sparse 1.3 meets singular matrices on the off units and then fails
* to converge for some seeds.
.temp @TEMP@
.options klu

* bases at VIN, both collectors held at one voltage through current meters
Vin   vin 0 @VIN_CENTRE@
Vcol  col 0 @VCOL@
Vc1   col c1 0
Vc2   col c2 0
Xcore vin c1 c2 0 @CELL@

.control
set num_threads=1
set numdgt=10
save vin vc1#branch vc2#branch
let sample = @FIRST_SEED@
let last   = @LAST_SEED@
dowhile sample <= last
  * reset reads the circuit again, which draws every agauss area factor anew
  setseed $&sample
  reset

  * coarse sweep, then a fine one around its crossing
  dc Vin @COARSE_BOTTOM@ @COARSE_TOP@ @COARSE_STEP@
  let imbalance = i(Vc1) - i(Vc2)
  meas dc coarse find v(vin) when imbalance=0
  let fine_start = coarse - @FINE_HALF@
  let fine_stop  = coarse + @FINE_HALF@
  dc Vin $&fine_start $&fine_stop @FINE_STEP@
  let imbalance = i(Vc1) - i(Vc2)
  meas dc fine find v(vin) when imbalance=0

  * vinref_<seed>, which a failed meas leaves unprinted
  set figure = vinref_$&sample
  let $figure = fine
  print $figure

  * Every sweep plot is dropped to keep memory flat. The loop counter
  * lives in the const plot, so it survives.
  setplot const
  let sample = sample + 1
  destroy all
end
.endc

.end
