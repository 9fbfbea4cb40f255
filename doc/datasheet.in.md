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

<!-- rows -->
