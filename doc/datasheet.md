# Canal processor macro

The macro turns a differential capacitive rotation sensor into the reference current of a vestibular
stimulator. It drives the sensor's plates, integrates the charge imbalance, shapes the semicircular canal's band
with switched-capacitor poles and sources 1 uA at rest into the stimulator, plus 2.5 nA for every fF of
imbalance. Every pole is a capacitor ratio times its own clock, so the band's corners follow the clocks and not
the process. A 6-bit SAR trims the front end's offset at every wake-up. The macro is built in SKY130 at 1.8 V
from the kit's nfet_01v8, pfet_01v8, cap_mim_m3_1 and res_high_po, with sky130_fd_sc_hd cells in the clock
generator and synthesised control logic.

```
 vref  clk_s  clk_lp  clk_hp   pd  cal_en
   |     |      |       |       |    |
   |   +-v------v-------v-------v----v--+       +---------------------------------+
   |   | clock_gen                      |<------| control                         |
   |   | non-overlapping phases, strobe |------>| wake-up, 6-bit SAR, clk_hp tick |
   |   +--------------------------------+       +---------------------------------+
   v        phases to every stage                    ^ cmp           trim, excite, resets, ready
 plate_p <--+ +-------------+   +------------+   +---+------+   +----------+   +------------------+
 plate_n <--+-| charge_amp  |-->| gain_stage |-->| lowpass  |-->| highpass |-->| output_stage     |--> iout
 com ------>  | CFB, trim   |   | x4         | | | 21 Hz    |   | 35 mHz   |   | hold, V-to-I, x4 |
              +-------------+   +------------+ | +----------+   +----------+   +------------------+
                                               +-> comparator (StrongARM)
 bias: beta multiplier with start-up and power-down, one current per OTA, vcm follower
```

## Pins

| pin | direction | description |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V |
| vref | input | 0.6 V plate-drive reference from the system's reference buffer |
| clk_s | input | sensor clock, 10 kHz, 50 % duty |
| clk_lp | input | low-pass clock, 1 kHz, rising edges with clk_s |
| clk_hp | input | high-pass clock, 40 Hz, any phase |
| pd | input | power-down when high; also resets the logic |
| cal_en | input | calibrate at wake-up when high, else the trim stays at its zero code |
| plate_p, plate_n | output | sensor plate drives, switched between vss and vref |
| com | input | sensor common plate, the charge amplifier's virtual ground |
| iout | output | reference current into the stimulator's diode-connected input, 0 to 2 uA at tt (1 uA at rest plus 2.5 nA per fF), up to 2.57 uA at ff_hot after +400 fF, and up to 4.6 uA for about 70 us during wake-up before ready (ff_hot; step bench of the CI run of d39b6f8, extracted core and output stage) |
| ready | output | high once wake-up and calibration are done |

## Operating conditions

| quantity | range |
|---|---|
| supply | 1.62 to 1.98 V |
| temperature | 0 to 70 C |
| sensor | 5 pF per plate, imbalance up to +-400 fF |
| vref | 0.6 V, at most 2 kOhm source resistance |
| clk_s | 10 kHz |
| clk_lp, clk_hp | 1 kHz and 40 Hz; whole-chain transistor runs use 10 kHz and 400 Hz, which moves the band up a decade |
| stimulator input | a diode-connected nfet (W/L = 2/1 um in the benches) |

## Wake-up and calibration

After pd falls the bias and the OTAs settle for four sensor cycles. With cal_en high the SAR then tries bits 5
to 0, two sensor cycles each, with the plates static and the trim drivers running. A half-unit capacitor
driven in antiphase during the search makes it end on the nearest code. The comparator strobes only during the
search, for 35 to 55 ns about 0.6 us after clk_s rises, and the logic takes each decision at the strobe's
falling edge.

iout is off (zero) in power-down. After pd falls, or after the supply comes up with pd low, it stays off
until the output mirror's first refresh, 3.6 to 5.1 us into the first s1, and from then on it follows the
hold. It reaches its rest about 0.29 ms after pd falls at tt and ss_cold and 0.19 ms at ff_hot, and before
that it rises to 1.83 uA at tt, 2.50 uA at ss_cold and 4.6 uA at ff_hot (the step bench's run without a step in
the CI run of d39b6f8, extracted core and output stage). A stimulator should therefore take its reference
only once ready is high.

Excitation is armed at the clk_s rising edge of the last decision and starts at the falling edge after it, so
the first transfer moves both plates. Two rising edges later the low-pass is released and ready rises. The
high-pass stays in reset, with the hold following it and iout at its rest, until the second synchronised
clk_hp tick after ready. From then on the high-pass's bleed capacitor is dumped once per clk_hp period, one
sensor cycle after each synchronised tick. With cal_en low the same sequence starts at the fourth edge and the
trim stays at code 32.

```
clk_s edge     0   1   2   3   4   5   6  ...  15  16      18           (edges after pd falls)
pd       ‾‾‾|_____________________________________________________________________
cal      ___________|‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾|____________________________
strb     _______________|_____|_____|  ...  _|___|__________________________________
trim     32          32  32  32  48  40  ...  33  32               (no offset: bit 5 kept, every later trial dropped)
exc      ___________________________________________|‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾
ready    _______________________________________________________|‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾
rst_hp   ‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾|_____  (2nd clk_hp tick after ready)
```

The times below come from the model at scaled clocks with its default parameters, no offset and pd falling
at 70 us, around the same control logic (`rtl/control.sv`) that the transistor benches run as XSPICE gates. They were printed by
`iverilog -g2012 -o wakeup.vvp rtl/control.sv rtl/model/*.sv benches/model/model_clocks.sv
benches/model/wakeup_tb.sv && vvp -n wakeup.vvp`, which CI does not run. The whole-chain transistor run of the
CI run named under Specification gives ready at 1.85 ms from time zero, 1.78 ms after pd falls, the same
edge.

| event | time after pd falls | sensor cycles |
|---|---|---|
| cal rises | 0.28 ms | 3 |
| first trial (bit 5), first strobe | 0.38 ms | 4 |
| last decision, cal falls, excitation armed | 1.58 ms | 16 |
| excitation starts (falling edge) | 1.63 ms | 16.5 |
| low-pass released, ready | 1.78 ms | 18 |
| high-pass released (scaled clocks) | 6.08 ms | second clk_hp tick after ready |

At real clocks the high-pass release comes 50 ms to 75 ms after ready, depending on the phase of clk_hp.

## Trim

The trim array adds (code - 32) units to the sensor's imbalance, each near 7 fF referred to the sensor, so the
codes 0 to 63 cover about -220 to +214 fF at tt. The calibration ends on the code nearest to the offset seen
with the plates static, so the residual is at most half a unit plus the comparator's own offset. The curve
below is the trim bench's reading of every code on the extracted core, at each process corner.

Every plot here comes from the folders of the CI run named under Specification, by `make datasheet`
(meas/figures.py).

![trim against code](trim.png)

## Output

The output mirror's gate is held on its own 1.8 pF capacitor through both sensor edges, where the hold's
switched charge moves the pass gate, and it takes the pass gate again late in s1, from 3.6 to 5.1 us after s1 begins (ff_hot to ss_cold,
clock_gen's schematic in a development deck)
and until s1 ends. iout therefore changes once a cycle, half a cycle after the hold's update, and holds
through the update. In power-down the refresh switch is closed, so the pass gate's pull-up also turns the
mirror off. A 0.5 pF capacitor from iout to vss takes the charge that the sensor edges couple into iout's
wiring. Into the stimulator's diode it delays iout's update by about 20 ns, an estimate from 0.55 pF and the
diode's 1/gm of about 40 kOhm.

The plot shows iout over one sensor cycle at rest in the step bench's run without a step at tt, against its
held value (the mean over the 20 us before 1 us ahead of the next clk_s rising edge, where every bench reads
iout).

![iout over one sensor cycle at rest](iout-ripple.png)

iout_ripple is met at every corner: 6.52 nA at tt, 5.29 nA at ss_cold and 7.76 nA at ff_hot, against 20 nA,
with the extracted output stage. The cycle's mean sits 1 to 2 nA above the held value (rest_cycle_mean_ua).

## Response

The model below runs at the real clocks with parameters from the block simulations at each corner (extracted
core and output stage, other blocks schematic). Its band is flat from 0.1 to 5 Hz, and its corners are set by Cr/Ci times the 40 Hz clock and by Cd/Ci times the 1 kHz
clock.

![model response](model-response.png)

At scaled clocks the model and the transistors (extracted core and output stage, other blocks schematic) take
the same step of -200 fF at tt, each less a run without the step, both read at the end of s2 in every cycle.

![model and transistors after a step](model-step.png)

## Layout

The charge amplifier core (OTA, CFB, reference hold, reset switches and trim array) and the output stage
(hold, V-to-I, x4 mirror and the held gate) are drawn common-centroid and re-simulated after extraction. The
other blocks are schematics with estimated wire loads.

![charge_amp layout](charge_amp-layout.png)

![output_stage layout](output_stage-layout.png)

## Specification

Generated by meas/datasheet.py from signoff's spec/table.md of the CI run of d39b6f8 on a clean clone.

From `signoff/canal.toml`:

| row | what | limit | figure | corners | least to greatest | status | source |
|---|---|---|---|---|---|---|---|
| chain_function | Whole macro at typical: wake-up, calibration, then a step of the sensor capacitance; incremental output current per fF | at least 1.875, at most 3.125 | 2.394 nA/fF | tt | 2.394 | met on the schematic | transistors, extracted charge_amp and output_stage, other blocks schematic |
| rest_current | Output current at rest after calibration; printed | no limit | 1.178 uA | tt | 1.178 | measured on the schematic (stretch) | transistors, extracted charge_amp and output_stage, other blocks schematic |
| active_current | Active supply current, whole macro running | at most 20 | 9.226 uA | tt | 9.226 | met on the schematic | transistors, extracted charge_amp and output_stage, other blocks schematic |
| gain_untrimmed | Untrimmed incremental output current per fF, 100 sensor cycles after a step of the sensor capacitance, scaled clocks | at least 1.875, at most 3.125 | 1.968 nA/fF | ss_cold | 1.968 to 2.969 | met on the schematic | transistors, extracted charge_amp and output_stage, other blocks schematic |
| gain_10pct | Stretch: output gain within 10 percent of 2.5 nA per fF | at least 2.25, at most 2.75 | 1.968 nA/fF | ss_cold | 1.968 to 2.969 | missed on the schematic (stretch) | transistors, extracted charge_amp and output_stage, other blocks schematic |
| residual_offset | Residual offset after wake-up calibration, referred to sensor capacitance, under mismatch | at most 25 | 6.396 fF | ff_hot sample 3 | 0.1145 to 6.396 | met on the schematic | transistors, extracted charge_amp and output_stage, other blocks schematic |
| residual_offset_10ff | Stretch: residual offset below 10 fF | at most 10 | 6.396 fF | ff_hot sample 3 | 0.1145 to 6.396 | met on the schematic (stretch) | transistors, extracted charge_amp and output_stage, other blocks schematic |
| offset_untrimmed | Offset before trim (trim at its zero code), referred to sensor capacitance, under mismatch; printed | no limit | 21.74 fF | tt sample 1 | -77.29 to 81.95 | measured on the schematic (stretch) | transistors, extracted charge_amp and output_stage, other blocks schematic |
| wakeup | Power-down release until bias, C-to-V and gain-of-4 outputs have settled, calibration included | at most 3 | 1.779 ms | tt | 1.479 to 1.779 | met on the schematic | transistors, extracted charge_amp and output_stage, other blocks schematic |
| trim_lsb | Largest step between adjacent trim codes, referred to sensor capacitance | at most 8 | 7.1674 fF | tt temp=70 vdd=1.98 | 6.8955 to 7.1674 | met on the schematic | transistors, extracted charge_amp and output_stage, other blocks schematic |
| trim_range | Trim reach on each side of zero: the smaller of \|trim\| at the lowest and at the highest code | at least 200 | 211.58 fF | tt temp=0 vdd=1.98 | 211.58 to 218.05 | met on the schematic | transistors, extracted charge_amp and output_stage, other blocks schematic |
| trim_lsb_corners | Trim LSB at every process corner; printed | at most 8 | 8.4119 fF | ss_cold | 5.712 to 8.4119 | missed on the schematic (stretch) | transistors, extracted charge_amp and output_stage, other blocks schematic |
| trim_range_corners | Trim reach at every process corner; printed | at least 200 | 172.21 fF | ff_hot | 172.21 to 259.09 | missed on the schematic (stretch) | transistors, extracted charge_amp and output_stage, other blocks schematic |
| powerdown_current | Analog power-down current | at most 200 | 3.5395 nA | ff_hot | 3.5395 | met on the schematic | transistors, extracted charge_amp and output_stage, other blocks schematic |
| phase_margin | Phase margin of every OTA in each clock phase's feedback configuration; each is judged | at least 60 | 77.26 deg | ff_hot | 77.26 to 161.83 | met on the schematic | transistors, extracted charge_amp and output_stage, other blocks schematic |
| bias_startup | Beta-multiplier bias settled after power-down release and after a slow supply ramp; each start is judged | at most 3 | 0.9011 ms | ss_cold | 0.005086 to 0.9011 | met on the schematic | transistors, schematic |
| hp_corner | High-pass corner, model at real clocks | at least 0.025, at most 0.05 | 0.03514 Hz | ss_cold | 0.03514 to 0.03515 | met on the schematic | model, with parameters from block simulations (extracted charge_amp and output_stage, other blocks schematic) |
| lp_corner | Low-pass corner, model at real clocks | at least 15, at most 30 | 21.04 Hz | tt | 21.04 | met on the schematic | model, with parameters from block simulations (extracted charge_amp and output_stage, other blocks schematic) |
| band_flatness | Largest deviation from the 1 Hz gain between 0.1 and 5 Hz, hold included, model at real clocks | at most 1 | 0.494 dB | tt | 0.494 | met on the schematic | model, with parameters from block simulations (extracted charge_amp and output_stage, other blocks schematic) |
| model_agreement | Model against transistors on the incremental output current at the sample point, scaled clocks | at most 3 | 0.455 % | tt | 0.156 to 0.455 | met on the schematic | model against transistors (extracted charge_amp and output_stage, other blocks schematic) |
| logic_bench | Self-checking bench of the control logic around the model: failed checks | at most 0 | 0 | tt | 0 | met | RTL in Icarus Verilog |
| logic_reset | Outputs still unknown after reset, in Icarus Verilog | at most 0 | 0 | tt | 0 | met | RTL in Icarus Verilog |
| flow_violations | Routing DRC and antenna violations after the kit's stock OpenROAD flow | at most 0 | 0 | tt | 0 | met | routed logic (OpenROAD, sky130hd) |
| flow_setup_slack | Worst setup slack at the slow and at the fast corner, 5 percent derate | at least 0 | 9.158 ns | tt | 9.158 | met | routed logic (OpenROAD, sky130hd) |
| flow_hold_slack | Worst hold slack at the slow and at the fast corner, 5 percent derate | at least 0 | 0.0723 ns | tt | 0.0723 | met | routed logic (OpenROAD, sky130hd) |
| flow_derate | On-chip variation derate that the flow's timing used | at least 5 | 5 % | tt | 5 | met | routed logic (OpenROAD, sky130hd) |
| cap_ratio | Largest capacitor spread within any filter stage | at most 200 | 180.01 | tt | 4 to 180.01 | met on the schematic | transistors, extracted output_stage, other blocks schematic |
| wake_glitch | Largest departure of iout from its value at ready, read once a sensor cycle, until the step | at most 20 | 0.5929 nA | tt | 0.5929 | met on the schematic | transistors, extracted charge_amp and output_stage, other blocks schematic |
| iout_ripple | Largest departure of iout from its held value over whole sensor cycles at rest | at most 20 | 7.758 nA | ff_hot | 5.291 to 7.758 | met on the schematic | transistors, extracted charge_amp and output_stage, other blocks schematic |
| comparator_decision | Comparator decisions that differ from a 1 ns maximum-step run | at most 0 | 0 | tt | 0 | met on the schematic | transistors, schematic |
| comparator_decision_mismatch | Comparator decisions that differ from a 1 ns maximum-step run, under mismatch | at most 0 | 0 | tt sample 1 | 0 | met on the schematic | transistors, schematic |
| comparator_decision_high_supply | Comparator decisions that differ from a 1 ns maximum-step run, slow and cold at 1.98 V | at most 0 | 0 | ss_cold vdd=1.98 | 0 | met on the schematic | transistors, schematic |
| comparator_reference | Decisions of the 1 ns maximum-step run against the sign of inputs of 4 and 8 mV | at most 0 | 0 | tt | 0 | met on the schematic | transistors, schematic |
| comparator_hold | Comparator decisions that change between the strobe's end and the next strobe | at most 0 | 0 | tt | 0 | met on the schematic | transistors, schematic |
| powerdown_current_cold | Analog power-down current, slow and cold at 1.98 V | at most 200 | 1.0167 nA | ss_cold vdd=1.98 | 1.0167 | met on the schematic | transistors, extracted charge_amp and output_stage, other blocks schematic |

From `signoff/charge_amp.toml`:

| row | what | limit | figure | corners | least to greatest | status | source |
|---|---|---|---|---|---|---|---|
| cv_gain | Output step of the extracted core per fF of sensor imbalance, vref over CFB | at least 0.2, at most 0.285 | 0.21324 mV/fF | ss_cold | 0.21324 to 0.26976 | met | transistors, extracted charge_amp |

From `signoff/output_stage.toml`:

| row | what | limit | figure | corners | least to greatest | status | source |
|---|---|---|---|---|---|---|---|
| mirror_ratio | iout over the current through xr, in s1 with the refresh closed and in s2 with the mirror's gate held | at least 3.96, at most 4.04 | 4.025 | ff_hot | 3.9999 to 4.025 | met | transistors, extracted output_stage |

