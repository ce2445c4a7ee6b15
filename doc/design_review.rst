Design review of cmp4g
======================

The plan for cmp4g was given, with the specification and its locked limits, to reviewers who had no part in it. Each finding below comes with a failing case worked in numbers, and the plan was changed to fix it. The last column names the test or run that covers the fix. Where that test arrives with a later part of the block, the row says so.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 26 20

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - Latch tails switched at their gates. Each hv tail gate holds about 132 fC to 156 fC, so charging two of them every 250 ps draws 1.06 mA to 1.25 mA from a bias line fed with 90 uA at slow_cold. The line settled near 0.1 V with every tail off. A buffer would cost about 1.1 mA and break the 6 mA row at fast_hot.
     - high
     - The tail is a static hv mirror, and an lv NMOS pair in triode (about 50 mV) steers its current between the track and latch pairs. The headroom table was redone, leaving 0.25 V for the hv tail at slow_cold.
     - Open: comes with the cmp4g schematic (clocked bench prints bias_min_v, with a unit test of that measurement, and the slow_cold headroom table from a named run).
   * - DR2
     - The offset budget counted four input units a side while qin was written with two. One unit pair gives 0.1 VT, so the input sigma was 2.8 mV at 27 C and 3.7 mV at 125 C, beyond the trim.
     - high
     - qin is drawn as four Nx 2 units a side (ABBAABBA, one dummy at each end), and the budget was recounted to 2.15 mV at 27 C and 2.85 mV at 125 C.
     - qin is built, signed off in signoff/prims.toml, and its unit count (eight active, two dummies) is read from the extracted layout by the test qin-built-units. The Monte Carlo sigma of the untrimmed offset is open and comes with the trimdac bench.
   * - DR3
     - The CMOS output cannot finish within the latch phase at slow_cold. The plan used an lv stage delay at 1.425 V (33 ps), but dvdd is 1.08 V there (59 ps to 95 ps a stage), so a read at 125 ps sees the previous decision.
     - high
     - A retiming latch in the dvdd domain. outp and outn are valid one period after the latching edge, and the timing budget is worked at ss, -40 C and dvdd 1.08 V.
     - Open: comes with the cmp4g schematic (cal and clocked benches read the retimed output at slow_cold with an input that alternates sign). See also case 1 of the second review.
   * - DR4
     - The residual budget used the typical LSB. At fast_hot the LSB is widest, and half an LSB plus the allowed DNL left 0.02 mV for measuring the residual.
     - medium
     - The range is sized at 3.5 sigma per corner with a constant trim current, DNL is held to 0.15 LSB at 3 sigma (about 0.9% unit matching), the re-check ramp steps by 20 uV or less, and the table is worked at fast_hot.
     - Open: comes with the trim DAC and the cal bench (dnl_max_lsb per sample, and a test of the residual measurement against a known offset source).
   * - DR5
     - With an offset beyond the trim range (the nx fault, about 18 mV) the calibration ends on a rail code, asks for a neighbour outside 0..31, finds no crossing in a short ramp and crashes. signoff counts a crash as no catch.
     - medium
     - Neighbours are clamped to 0..31. At a rail code the ramp widens to the whole range and prints the residual it finds, and the run exits normally.
     - Open: comes with the calibration (a 20 mV source in series with one input must give residual_mv above 0.5 and exit 0, and the nx fault entry).
   * - DR6
     - Without a fixed seed ngspice draws a new mismatch sample at every reset, so the search, the re-check and the decisions could each see another sample.
     - medium
     - The calibration includes signoff's header, whose seed keeps the sample across alterparam and reset, and never sets a seed of its own.
     - Open: comes with the calibration (offset at code c, then c', then c in one process agreeing within 1 uV, and two seeds giving different offsets).
   * - DR7
     - Hybrid-pi parameters read by device name (such as @m...[gm]) fail on the extracted netlist, whose devices are renumbered, so every model row would void.
     - medium
     - Small-signal parameters are measured at the test cell's pins with small steps or AC.
     - Open: comes with the primitive benches (every prims bench on the extracted netlist in CI, and one also run with --schematic beside it).
   * - DR8
     - The regeneration time constant was fitted to the CMOS output difference, which shows an inverter edge or the previous state. An Nx 1 latch device at 0.72 mA gives only 42% of Ic/VT at -40 C, so tau there is near 7 ps.
     - medium
     - tau is fitted on the latch's own labelled nets from 10 mV to 100 mV, and the latch devices are Nx 2 or more.
     - Open: comes with the clocked bench (a unit test of the fit on a synthetic exponential of known tau, and one of reversed sign).
   * - DR9
     - The converter's input levels follow vcc while its tail hung from dvdd. At vcc 1.575 V with dvdd 1.08 V the tail kept 0.10 V and the pair current fell to 54 uA to 80 uA, making the converter 2.5 to 3.7 times slower.
     - medium
     - The converter's tail takes current from vcc, and the node that enters the dvdd domain is held within dvdd.
     - Open: comes with the cmp4g schematic (supply crossings outside CI, and lv_vmax_v from the clocked bench). See also case 4 of the second review.

One risk was raised without a failing case and stays open: the CI time. A 150-device stand-in ran at 0.9 s to 2.8 s per simulated ns, so 48 calibrations could take 30 minutes on two cores. The rate will be measured on the extracted cmp4g netlist as soon as it exists.

Second review
-------------

These cases were found by reading the plan. None of the blocks they concern is built yet, so none could be simulated. Each holds for the plan as written, and each stands in signoff/pending with the rule it sets.

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 26 20

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The latch holds its decision only in the latch phase, from about 35 ps to 135 ps after the edge, and the retimer captures at 250 ps. The output path must then take between about 115 ps and 215 ps. Three lv stages fit at slow_cold (59 ps or more each) but give under 100 ps at fast_hot, where the retimer captures the next tracked input. With alternating inputs that is a wrong decision.
     - high
     - A CML slave latch, transparent while clkp is high and holding while it is low, is placed before the followers, and the retimer becomes an edge-triggered flip-flop. Both are counted in the current and timing budgets.
     - Open: comes with the cmp4g schematic (decisions_wrong at fast_hot with alternating input sign).
   * - 2
     - The commands engineers type draw qin as ABBA, two units a side, while the signed-off qin is ABBAABBA. With two units the input sigma is 3.4 mV at 125 C and the total near 3.7 mV, so 3.5 sigma is 13 mV against a trim range of +/-10 mV. The typed cell would also fail LVS against the four-unit netlist, and sign-off never builds it.
     - high
     - The signed-off cmp4g is built from the typed commands, for example with baglet::comparator placing two ABBA qin cells in parallel.
     - Open: comes with baglet::comparator. The ABBA form is built and counted today by the test hbtpair-abba-builds.
   * - 3
     - A one-way ramp sees only one threshold. If the comparator remembers its last decision (0.65 mV at the preamp output 125 ps after a 15 mV kick, or about 0.25 mV at the input), thresholds of -0.30 mV rising and -0.80 mV falling print 0.30 mV and pass, while the true offset is 0.55 mV.
     - medium
     - The re-check ramps both up and down at the found code and prints the larger threshold magnitude as residual_mv.
     - Open: comes with the cal bench.
   * - 4
     - lv_vmax_v is printed but no row holds it. If the hold on the node entering the dvdd domain is weak, the PMOS current pulls it towards vcc (1.575 V at fast_hot against dvdd 1.32 V) while decisions stay correct, and the block ships with overstressed lv gate oxide.
     - medium
     - An own CI check reads lv_vmax_v from signoff's report at every corner and fails above that corner's dvdd or when the figure is missing. The supply crossings get the same check.
     - Open: comes with the clocked bench.
