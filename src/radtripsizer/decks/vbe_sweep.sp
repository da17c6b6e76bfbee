npn13G2 unit VBE over temperature at the core bias law
* ------------------------------------------------------------------------------
* vbe_sweep.sp    VBE(T) of npn13G2 units with IC = DVBE(T) / R1(T)
* ------------------------------------------------------------------------------
.lib cornerHBT.lib hbt_typ
.lib cornerRES.lib res_typ

* bias law: m(T) (kT/q) ln N across the R1 string
Bptat ptat 0 V = @K_OVER_Q@ * (temper + 273.15) * @LN_N@ * (@M0@ + @M1@ * (temper + 273.15))
Vsense ptat r1_0 0
@R1_STRING@

* Q1 unit at I/K and one Q2 unit at I/(N K), or one Q2 device of Nx = N at
* I/K; collector currents forced, VBC = 0. A source holds each substrate at
* its collector, so that no junction leakage is taken from the forced current:
* the leakage is its own term of the drift budget. Self-heating is off, as in
* the generated netlists: its thermal node turns NaN at some temperatures and
* moves single points by millivolts.
Fq1 0 c1 Vsense @MIRROR_Q1@
Eq1 b1 0 c1 0 1
Es1 s1 0 c1 0 1
XQ1 c1 b1 0 s1 npn13G2 Nx=1 selft=0
Fq2 0 c2 Vsense @MIRROR_Q2@
Eq2 b2 0 c2 0 1
Es2 s2 0 c2 0 1
XQ2 c2 b2 0 s2 npn13G2 Nx=@NX_Q2@ selft=0

.control
set num_threads=1
set numdgt=10
@POINTS@
.endc

.end
