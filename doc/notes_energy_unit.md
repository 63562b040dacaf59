# Energy-first unit devices

We size every gate for energy first. The unit NMOS and the unit PMOS are both 0.42 um wide, the narrowest width the combined SKY130 models bin at L = 0.15 um, because the narrowest devices switch the least capacitance. A device in a series path of depth N is k_N x 0.42 um, snapped to a buildable width, and parallel devices stay at the unit width. The NMOS to PMOS drive ratio r is measured and reported, but it sets no width.

## Drive figures

The effective current of a device or stack is the mean of its drain current at (VGS = VDD, VDS = VDD/2) and at (VGS = VDD/2, VDS = VDD), with every gate of a stack tied and the stack between the rails. k_N is the effective current of one device over that of N in series at the same width. All figures are at tt, 1.8 V, 25 C, from the testbench `benches/drive_ratio.sp` run by `python -m wellsized.sizing`.

Each k is measured at the finger width its device is drawn with. The bench is run first at 0.42 um and then at the finger width each stack snapped to, until no snap changes, for at most four runs. A depth that does not settle is a listed miss. In the run of `python -m wellsized.sizing` on commit 18d8c24, which made the tables below, every depth settled on the third run, and the tables give the widths of that run. The CI run on commit 2eb4610 wrote the same `[sizing]` section, which the test of the rule table against a fresh run holds.

| Figure | NMOS | PMOS (hvt) | Measured at (um, NMOS / PMOS) |
|---|---|---|---|
| r | 3.83 | | 0.42 / 0.42 |
| r | 4.18 | | 0.975 / 0.975 |
| k_2 | 1.731 | 2.010 | 0.655 / 0.845 |
| k_3 | 2.514 | 3.038 | 0.53 / 0.64 |

The second r is taken at 0.975 um, the widest PMOS finger the template draws. An NMOS finger stops at 0.655 um, so the NMOS current at 0.975 um is a model point and not a drawn device.

The snap takes the buildable width with the fewest fingers within 5 % of the derived width, and then the nearest of those, because every extra finger adds a drain and a gate column of switched capacitance. Where no width lies within 5 %, the nearest is taken, the narrower on a tie, and the device is a listed miss. The snapped widths are held in the `[sizing]` section of the rule table.

| Depth | NMOS width (um) | NMOS fingers | PMOS width (um) | PMOS fingers |
|---|---|---|---|---|
| 1 | 0.42 | 1 | 0.42 | 1 |
| 2 | 0.655 | 1 | 0.845 | 1 |
| 3 | 1.06 | 2 | 1.28 | 2 |

The PMOS three-stack derives at 1.276 um. It is drawn as 2 x 0.64 um, although 3 x 0.425 um (1.275 um) is nearer, because the third finger would cost a drain and a gate column to save less than 1 % of gate width.

The depth-2 NMOS is the only sizing miss. It derives at 0.727 um and the nearest buildable width is one 0.655 um finger (9.9 % narrow), because the next one up is two 0.42 um fingers at 0.84 um.

## NOR2 at fanout one

The earlier sizing rule made the unit PMOS r x 0.42 um (1.61 um), so the series PMOS of a NOR2 came to r x k_2 x 0.42 um. We compared that drive-matched NOR2 with the energy-first one at the schematic level. The setup is as follows:

- Both gates have 0.42 um parallel NMOS. The series PMOS are 0.845 um (energy-first, `pfet_depth2`) and 3.235 um (drive-matched, 3.832 x 2.010 x 0.42 um), each drawn as one device.
- Input b (the PMOS next to the output) switches with a held low. The input is an ideal source with 100 ps ramps.
- The load is input b of an identical NOR2 on its own supply, so only the gate under test is charged for energy.
- Every drain and source has a diffusion 0.29 um long, and the node between the series PMOS is counted once. There is no wiring.
- Input capacitance is the charge the input source delivers over a full edge divided by 1.8 V, so it includes the Miller charge. Energy is the supply charge over 2 ns after each input edge times 1.8 V. Delay is taken from 50 % of the input to 50 % of the output.

Both gates are in the testbench `benches/nor2_unit_study.sp`, run once with `ngspice -b benches/nor2_unit_study.sp` from the repository root.

| Sizing | Series PMOS (um) | Input capacitance (fF) | Energy, output rising (fJ) | Energy, output falling (fJ) | Delay, output rising (ps) | Delay, output falling (ps) |
|---|---|---|---|---|---|---|
| Energy-first | 0.845 | 1.55 | 10.31 | -0.60 | 77.8 | 36.7 |
| Drive-matched | 3.235 | 4.07 | 26.61 | -3.09 | 59.6 | 58.4 |

We read the results as follows:

- The energy-first NOR2 draws 9.7 fJ per output cycle against 23.5 fJ (59 % less), and its input presents 62 % less capacitance to the stage before it.
- The mean of the two delays is 57.3 ps against 59.0 ps. The rising output is 31 % slower and the falling output 37 % faster, because at fanout one the wide PMOS mostly charges its own drain and the larger input of its load.
- The falling-output energy is negative. When input b rises it couples charge through the PMOS gate into the shared node and the n-well, and that charge returns to the supply through the conducting outer PMOS. The rising-output figure carries the same charge the other way, so the sum per cycle is the meaningful number.

Note that this is a fanout-one comparison. A drive-matched gate gains against larger loads, and a 3.235 um PMOS would be drawn as several fingers with less drain area than modelled here, so the drive-matched energy here is somewhat high.
