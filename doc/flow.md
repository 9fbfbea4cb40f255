# Control logic through the stock OpenROAD flow

The control logic (`rtl/control.sv`: the wake-up sequencer, the 6-bit SAR and the clk_hp synchroniser) is
taken through the kit's stock OpenROAD-flow-scripts on sky130hd, from synthesis to the final GDS, by
`flow/run.sh` (`make flow`). The design's settings are in `flow/control/config.mk` and its constraints in
`flow/control/constraint.sdc`. The flow runs on one core in `build/flow/`, with its own HOME there, and
`python3 -m meas.flow build/flow` reads its final reports.

The flow times two corners in one session, slow (`sky130_fd_sc_hd__ss_100C_1v60`) and fast
(`sky130_fd_sc_hd__ff_n40C_1v95`), which are the kit's views just outside the macro's 1.62 to 1.98 V and
0 to 70 C. No fast view goes above 1.95 V. The stock reports give only the worst slack over both corners,
so `flow/control/slack.tcl`, sourced at the end of the final report, writes the worst setup and hold slack
of each corner to `6_corners.rpt`.

## Constraints

Every delay is derated by 5 %, early and late, on cells and nets. The derate that `meas.flow` prints is
read from the SDC that the final report loaded, as the flow wrote it.

| signal | constraint | reason |
|---|---|---|
| clk | 10 kHz clock, 50 % duty | clk_s through two inverters of clock_gen |
| strb | clock of the same period, rising 600 ns after clk, 35 ns wide | the strobe comes 0.5 to 0.75 us after clk and lasts 35 to 55 ns, and decision is clocked on its falling edge |
| cmp | valid 25 ns after the strobe rises, held until the next strobe | the SR latch settles during the strobe and holds its decision after it |
| rst, clk_hp, cal_en | at most 20 ns to any register, no hold or removal check | asynchronous to clk (cal_en is static) |
| every output | settled within 40 ns of the clk edge that launched it, and not before 0.5 ns | each one gates a phase of clock_gen |

Inputs are driven by inv_1, as in clock_gen (strb by inv_2, which also drives an estimated 10 fF in the comparator),
and cmp has a 0.5 ns edge from the comparator's weak output inverter. Every output is loaded with 5 fF.

The output bounds come from clock_gen. The s1/s2 gap is at least 50 ns, so an output that settles within
40 ns gates only the phase that starts after the gap. At the other end, an output must not move before the
phase that ends at the same clk edge has fallen at the drivers. From the kit's Liberty with 50 fF on s2,
s2 falls 0.64 ns after the logic's clk at the slow corner (0.25 ns at the fast one) and clock_gen's output
buffers take 0.18 ns (0.09 ns), so every output must stay for 0.46 ns at the slow corner. The SDC asks
for 0.5 ns at both corners, more than the fast corner needs, and the flow adds delay cells where the fast
corner falls short.

rst is released with no synchroniser. At the first clk edge after the release only step[0] and the first
stage of the clk_hp synchroniser can change, and every other register keeps its reset value, so a release
close to an edge delays the sequence by at most one cycle. The recovery check keeps only the
20 ns bound for that reason.

## Results

The figures below come from one run of `sh flow/run.sh && python3 -m meas.flow build/flow`, which took
84 s on one core (1.5 to 2 minutes while the machine was loaded). They do not change between runs.

| figure | slow | fast | value | limit |
|---|---|---|---|---|
| routing DRC and antenna violations | | | 0 | at most 0 |
| worst setup slack | 9.158 ns | 9.702 ns | 9.158 ns | at least 0 |
| worst hold slack | 0.666 ns | 0.072 ns | 0.072 ns | at least 0 |
| derate | | | 5 % | at least 5 % |

- The worst setup path is cmp to decision at the slow corner, the 35 ns strobe less the comparator's 25 ns.
  The clk paths have most of the 100 us period.
- The worst hold paths are the trim outputs against the 0.5 ns bound at the fast corner. The flow repaired
  hold with a margin of 0.1 ns after global routing, and detailed routing took about 0.03 ns of it.
- The block is 60.8 by 60.8 um with 31 registers and 167 cells, at 52 % utilisation.
- The detailed router reached zero violations in its fourth iteration, and no antenna repair was needed.

## Warnings

These warnings of the flow's logs were judged harmless:

- DRT-0349 (LEF58_ENCLOSURE with no CUTCLASS) comes from the platform's technology LEF on every via layer.
- CTS-0041: strb has one sink (decision), so no tree is built for it.
- RSZ-0104: `_072_` is the unused sum output of a half adder that synthesis made for step and leaves in
  the netlist.
- FLW-0010: with two clocks the flow does not rewrite the SDC's clock period, which is not wanted here.
- IFP-0028: the core's corner is snapped to the site grid.
- EST-0027 at floorplan, before any placement, and the yosys note that the design still holds processes
  at the canonicalisation step, before `proc` runs.
- In the final report, decap_12 has no Liberty cell, and the GUI warnings (GUI-0010, GUI-0066, GUI-0076)
  come from the pictures saved without a display.
