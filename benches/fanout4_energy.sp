* Energy per cycle of an extracted two-, three- or four-input cell at fanout four, driven by the kit's inv_1

* The 10 ns period leaves Y within 0.01 % of its rail before every input edge,
* for our cells with 21 fF of extra load too.
.param vdd=1.8 level_b=1 cload=1f
.param level_c=0
.param level_d=0
.param period=10n edge=100p
.csparam vdd={vdd}
.csparam period={period}
.temp 25

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt

* EXTRACTED NETLISTS
* Paths as written by signoff extract, for a run from the repository root.
.include build/extracted/sky130_fd_sc_hd__inv_1.spice
.include build/extracted/we_nand2_1.spice

* CELL
* Every copy of the cell is placed through this wrapper, so its name stands on
* one line. Pin order is the kit's, A B VGND VNB VPB VPWR Y for a two-input
* cell, A1 A2 B1 VGND VNB VPB VPWR Y for a three-input one and
* A1 A2 B1 B2 VGND VNB VPB VPWR Y for a four-input one. Input a switches, b, c
* and d are held. A cell with fewer inputs leaves the held nodes past its last
* input unconnected (c and d on a two-input cell).
.subckt cell a b c d vgnd vnb vpb vpwr y
xcell a b vgnd vnb vpb vpwr y we_nand2_1
.ends

* SUPPLIES
* The cell under test has a supply of its own, so vcut carries its charge
* alone. level_b, level_c and level_d hold the other inputs of every copy at
* the levels that let the switching input drive Y, in VDD:
*   NAND2   B = 1
*   NOR2    B = 0
*   AOI21   A2 = 1, B1 = 0
*   OAI21   A2 = 0, B1 = 1
*   AOI22   A2 = 1, B1 = 0, B2 = 0
*   OAI22   A2 = 0, B1 = 1, B2 = 1
vcut vcut 0 {vdd}
vdrv vdrv 0 {vdd}
vload vload 0 {vdd}
vb b 0 {level_b*vdd}
vc c 0 {level_c*vdd}
vd d 0 {level_d*vdd}

* STIMULUS AND DRIVER
* Y follows stim through two inversions. It rises at a quarter of each period
* and falls at three quarters.
vstim stim 0 pulse(0 {vdd} {period/4} {edge} {edge} {period/2-edge} {period})
xdrv stim 0 0 vdrv vdrv a sky130_fd_sc_hd__inv_1

* CELL UNDER TEST AND LOAD
xcut a b c d 0 0 vcut vcut y cell
xload1 y b c d 0 0 vload vload z1 cell
xload2 y b c d 0 0 vload vload z2 cell
xload3 y b c d 0 0 vload vload z3 cell
xload4 y b c d 0 0 vload vload z4 cell
cload y 0 {cload}

.control
set num_threads=1

* WINDOWS
* The first period settles. The second is measured in two halves that start a
* quarter period before each output edge. The last ns before each input edge
* is the quiet interval for that output level.
let t_cycle = period
let t_rise = t_cycle
let t_fall = 1.5 * t_cycle
let t_stop = 2 * t_cycle
let t_low_to = 1.25 * t_cycle
let t_low_from = t_low_to - 1n
let t_high_to = 1.75 * t_cycle
let t_high_from = t_high_to - 1n

* Time step at most 2 ps
tran 1p $&t_stop 0 2p

* SUPPLY CHARGE
meas tran q_rise integ i(vcut) from=$&t_rise to=$&t_fall
meas tran q_fall integ i(vcut) from=$&t_fall to=$&t_stop

* QUIET CURRENT AND LEVELS
meas tran i_low avg i(vcut) from=$&t_low_from to=$&t_low_to
meas tran i_high avg i(vcut) from=$&t_high_from to=$&t_high_to
meas tran y_low find v(y) at=$&t_low_to
meas tran y_high find v(y) at=$&t_high_to

* RESULTS
* Each half holds half a period, a quarter at each level, so its leakage
* charge is the mean of the two quiet currents over half a period. Sources
* report current into their positive node, so charge drawn is negated.
let q_leak = (i_low + i_high) / 2 * t_cycle / 2
let erise_fj = -(q_rise - q_leak) * vdd * 1e15
let efall_fj = -(q_fall - q_leak) * vdd * 1e15
let ecycle_fj = erise_fj + efall_fj
let leak_fj = -2 * q_leak * vdd * 1e15
let low_level = y_low / vdd
let high_level = y_high / vdd
print ecycle_fj erise_fj efall_fj leak_fj low_level high_level

* WAVEFORM
* The supply current of the cell under test is written out so that the tests
* can integrate it over the cycle without these windows.
write fanout4_energy.raw i(vcut)
.endc

.end
