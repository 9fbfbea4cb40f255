# Charge amplifier layout

The drawn core is the cell `charge_amp`: the integrator's OTA, CFB, the reference hold, the reset switches and
the trim array. `layout/charge_amp.py` draws it with klayout.db and `make layout` writes
`build/gds/charge_amp.gds`. The plate and trim-line drivers stay in the schematic cell `plate_driver`, so the
trim lines b0 to b5, bz and bh are ports of the core.

The OTA is drawn by `layout/ota.py` for the sizes of its instance, and the output stage below uses the same
function. The devices, via stacks, MIM plates and the rows of fingers with their spine are in `layout/devices.py`.

![charge_amp layout](charge_amp-layout.png)

The pictures are made by `make picture` (`layout/picture.py`) and show the wells, diffusion, poly, met1 to met4
and capm.

## Floorplan

The cell is 139 by 64 um, larger than the 80 by 45 um that the plan estimated, mostly because the OTA's rows
and channels need about 58 by 47 um.

- The trim array (41 by 43 um) is on the left, with its bit-line channel below it.
- CFB, one 35.2 um plate, is beside the array, and the 22.2 um hold capacitor is below CFB.
- The OTA and the switches are on the right, in six rows of fingers (four NMOS, two PMOS) with met2
  tracks in the channels between them. Each track joins its net's met1 line in a spine on the left of the
  rows, and the spine carries the ports vss, vdd, vcm, s2, s2b, ib, pd and pdb down to the cell's lower edge.
- com runs in met4 along the top of the array and CFB to the spine. out leaves CFB's bottom plate through
  via2 on its right side, and vhold leaves the hold capacitor's top plate through a met4 strap.
- In the OTA's channels a vss track runs between vhold and any of s2, s2b and vcm, and between com and s2
  or s2b. A kick on vhold reaches the output five times over through the integrator's noise gain, and
  1.3 fF from s2 alone had moved the output by 9 mV.

Matched devices are placed as follows.

| devices | placement |
|---|---|
| input pair xm1, xm2 | cross-quad: each device is two halves of W = 2 um, in two rows one above the other, on a shared tail |
| folding sources xm3, xm4 | eight fingers of W = 1 um in the order AABB BBAA, split by a well tie |
| PMOS cascodes xm5, xm6 | ABBA in fingers of W = 1 um |
| NMOS mirror xm9, xm10 | side by side on their shared vss strip |
| NMOS cascodes xm7, xm8 | side by side, mirrored |

The single-finger devices of W = 1 um (xm7 to xm10) are not split, because narrower fingers move the threshold
and would change the mirror's headroom.

## Trim array

The units are 1.67 um capm squares on a pitch of 3.4 by 3.6 um, 12 by 12 sites. The ring and four inner corner
sites are dummies, whose top plates are tied to their own bottom plates and whose bottom plates are on vss.
The half unit is 1.14 um. Every bit's units are placed in pairs turned through the array's centre, so each
bit's centroid is the centre. b0 and bh sit on the two central sites that face each other, and b1 on the other
two. In the map below, d is a dummy, z the zero group and h the half unit, and the top row is printed first.

```
d d d d d d d d d d d d
d d 5 5 4 z z 4 5 5 d d
d 5 4 z 5 z z 5 z 4 5 d
d z z 4 3 z z 3 4 z z d
d 5 5 5 z z z z 5 5 5 d
d 4 3 2 5 1 h 5 2 3 4 d
d 4 3 2 5 0 1 5 2 3 4 d
d 5 5 5 z z z z 5 5 5 d
d z z 4 3 z z 3 4 z z d
d 5 4 z 5 z z 5 z 4 5 d
d d 5 5 4 z z 4 5 5 d d
d d d d d d d d d d d d
```

## How the bit lines avoid com

- Top plates (capm, met4 side) carry com, and bottom plates (met3) carry the bits.
- Each unit reaches com through one via3 at the side of its capm and a short met4 stub into the gap beside
  it. Two neighbouring columns share one vertical met4 strip in the gap between them, so every unit sees one
  strip, and the other gaps hold no com at all.
- The bit lines are met2 tracks under the bottom plates of their column, which shield them from the met4
  above. No track runs in a gap, so no com metal lies over a bit line.
- Each column's vss track runs on the side nearest the com strip, between the strip and the bit tracks.
- Below the array, the tracks drop to met1 buses and met2 port stubs under a vss met3 shield. No com wiring
  passes over that channel.

Magic counts met4 over a capm as coupling to the bottom plate, and it counts the fringe from a met4 strip
0.45 um beside a plate, so com is kept off the plates and strips run in every other gap only. The extracted
coupling from each bit line to com is then about 0.21 fF per unit for every bit (0.23 fF for b0, 6.2 fF for
the 32 units of b5), which only makes the effective unit a little larger.

## Results

| figure | value | run |
|---|---|---|
| DRC, KLayout deck and Magic | no violation | `signoff run signoff/charge_amp.toml` |
| LVS | 125 devices and 18 ports match | same run |
| wiring (charge_amp.wiring_fF) | 624.5 fF | same run |
| area (bounding box) | 8964 um² | same run |
| C-to-V gain, extracted | 0.2391 (tt), 0.2132 (ss_cold), 0.2698 (ff_hot) mV/fF, row cv_gain 0.20 to 0.285 | same run, bench gain |
| layout fault trim_map_slip | caught by LVS | same run |
| bit line to com, extracted | 0.23 fF (b0), 0.43 fF (b1), 6.2 fF (b5) | `signoff extract signoff/charge_amp.toml charge_amp` |
| com to out wiring, extracted | 9.7 fF, 0.4 % of CFB | same extraction |
| vhold to s2, s2b and vcm, extracted | 0.18, 0.09 and 1.2 fF | same extraction |
| trim_lsb, extracted core, tt | 7.11 fF at 1.8 V and 27 C, worst 7.36 fF at 1.62 V and 0 C | `signoff sim -j 2 signoff/canal.toml trim --corner tt` |
| trim_range, extracted core, tt | 213.9 fF at 1.8 V and 27 C, worst 207.1 fF at 1.62 V and 70 C | same run |
| trim_lsb_corners, trim_range_corners (printed) | 9.65 fF at ss_cold, 174.1 fF at ff_hot | `signoff sim -j 1 signoff/canal.toml trim --corner ss_cold,ff_hot`, before the vhold shield |
| whole chain, extracted core, tt | 2.383 nA/fF, rest 1.036 uA, supply 8.96 uA, ready at 1.65 ms | `signoff sim -j 1 signoff/canal.toml chain --corner tt` |
| whole chain, schematic, tt | 2.417 nA/fF, rest 1.062 uA, supply 8.98 uA, ready at 1.65 ms | same with `--schematic` |
| powerdown_current, extracted core, ff_hot | 5.25 nA | `signoff sim -j 1 signoff/canal.toml powerdown --corner ff_hot`, before the vhold shield |

The C-to-V gain follows vref over CFB (0.24 mV/fF nominal) and moves with the MIM corner. Its window holds at
the corners with 5 % to spare. A CFB 10 % small fails it at ff_hot, one 10 % large fails it at ss_cold, and a
broken integrator fails it everywhere.

With 1.72 um units, as first drawn, the extracted trim_lsb at tt was 8.07 fF at 1.62 V and 0 C, over its
8 fF limit, so every unit was shrunk to 1.67 um in the schematic and the layout (see the failure note on
the extracted trim LSB).

## Open points

- The stability bench breaks the integrator's loop at the instance xamp inside charge_amp. The extracted core
  is flat, so that bench cannot find the instance once canal.toml simulates the layout. In the extracted
  netlist, the OTA's inverting input is the net com at the gates of the two devices between xamp_f2 and
  xamp_tail.
- The drawn OTA is checked against `cells/ota.spice` without its wire-load capacitors, which `make layout`
  writes to `build/gds/ota_drawn.spice`. The OTAs of the blocks that are not drawn keep their wire loads.

# Output stage layout

The cell `output_stage` is drawn whole by `layout/output_stage.py`: the hold OTA, the pass device and the x4
mirror with their cascodes, xr, the 24 hold units, xcc, the refresh of the mirror's gate with xrg and xcg, the
cascode bias, the sample and update switches and the power-down devices. `make layout` writes
`build/gds/output_stage.gds` and the LVS schematic `build/gds/output_stage_drawn.spice`, which is
`cells/output_stage.spice` without its wire loads, and `signoff/output_stage.toml` checks both.

![output_stage layout](output_stage-layout.png)

## Floorplan

The cell's bounding box is 17738 um², about 203 by 87 um. From left to right it holds:

- xr, 24 segments of res_high_po, 0.35 by 47.4 um, joined in li at alternate ends so that both ends are at the
  bottom, with a dummy segment on each side.
- The hold array, 8 by 6 sites of 7.76 um units on a pitch of 10.04 by 9.75 um, the outer ring being dummies.
- The spine, a met1 line for each net, and nine rows of fingers. The OTA (win = 1, lin = 16, ktail = 2, ksrc = 2)
  takes the lower six rows. With win = 1 its input pair sits side by side in one row, so the row that holds the
  crossed halves in the core holds the stage's NMOS switches and refresh here. xmb, xmb2 and xmd share the
  OTA's bias and source rows. Above them are a row of PMOS switches with the PMOS refresh, xq1 to xq3 and xmd2,
  then the cascode row and the mirror row. xq3 sits beside xmd2, away from the strips of p and vbc.
- A column with xcc at the bottom, xrg (10 segments of 21.5 um, running along x) and xcg at the top.

xcio, the 0.5 pF filter on iout, is a 15.8 um plate in the empty corner above the array, left of the spine.

Below xr and the array a channel carries a met1 bus for each net of the array and of xr to the spine. On the
right, the bottom plates of xcc and xcg and the gs end of xrg reach the spine in met2 across a row of fingers,
where no met2 track runs. The top plates do not: p reaches xcc on its track above the pair row, and g reaches
xcg on the track of the mirror's right gates, which the g end of xrg joins from below.
Every port and the nets x, n, p, g, gs, y, cs_b, cv_a, cv_b, cd_a, cd_b, pc, mc, vbc and vbm are labelled on their
spine lines, so the extracted netlist keeps those names.

## Matched placement

| devices | placement |
|---|---|
| mirror xmm and pass device xmp | one diffusion of W = 1 um, L = 2 um fingers: dummy, four xmm, two xmp, four xmm, dummy |
| cascodes xmmc and xmpc | three diffusions in the same order: four xmmc, two xmpc, four xmmc, each between two dummies, with a well tie between the diffusions |
| hold units | 6 by 4 in a ring of dummies, each unit facing its like through the centre |
| xr | 24 equal segments between two dummy segments |
| OTA input pair | side by side on a shared tail |
| OTA folding sources | ABBA in fingers of W = 1 um |

The cascodes of the mirror and of the pass device have different sources, so they cannot share a diffusion. The
mirror's dummies have gate, source and drain on vdd, and the cascodes' dummies have all three on the net of their
own diffusion (mc or pc), so LVS drops them. The dummy units have their top plates tied to their bottom plates on
vss, and the dummy segments of xr have both ends on vss.

In the map of the hold units below, f is xcf, s xcs, v xcv, d xcd1 to xcd3, e xcd4, x xcx and a dot a
dummy, with the top row first. xcd4, whose bottom plate is on vss, faces an xcd.

```
. . . . . . . .
. x v d d x x .
. x f s s f x .
. x f s s f x .
. x x e d v x .
. . . . . . . .
```

Top plates (x, y, cv_a and cd_a) reach a met4 strip in the gap beside their column through a via3 and a met4
stub. Each column has at most one top-plate net on each side, so no stub crosses another net's strip. Bottom
plates reach met2 tracks under their column through via2. Strips and tracks run down to the channel.

## Coupling to x

In s1, x is alone on its plates, so every coupling from x to a net that changes between the phases moves n
between s1 and s2, by 2 mV per fF and per volt of the change. The held gate g keeps the mirror at its s1 value,
so that step appears as an error of the mirror ratio read in s2. The layout keeps x apart:

- The x bus is the lowest in the channel, under a vss shield, so that no track crosses it.
- In the rows, x's tracks are the nearest to the switches, which keeps their met1 runs beside the switched
  strips short, and a vss track runs between x and any clock or switched net. g has the same shields.
- x's spine line lies between vcm and vbp.

In the first layout the x bus ran beside the cv_a bus, x had 10 fF to cv_a, and n fell by 24 mV from s1 to s2.
x now has 0.64 fF to cd_a, 0.51 fF to cv_a and 0.44 fF to cv_b, and n falls by 2.2 mV at tt.

## Coupling to the output

iout, mc (the mirror's source), vbm (the mirror cascode's gate, a diode node of its own) and the held gate g carry
a quiet current or voltage, while the sensor's edges swing the switched nets, p, pc, n, gs and vbc. In the
first layout iout ran on the spine beside cd_b, vbm beside vbc, and the cascode row's tracks of iout, mc, pc and
n lay side by side. The extracted stage put a glitch of -2.4 uA for about 10 ns on iout at every s1 edge.

The layout now keeps these nets apart:

- iout and vbm have the first spine lines after vss, so that only vss tracks cross them. vbm's line starts at
  its lowest track, and so does iout's, which has its pin there and not at the pins' edge below the channel:
  the channel's landings cross every spine line that reaches down to them. mc has the last line, so that its
  tracks cross no spine line of pc.
- A vss track runs between iout, mc or vbm and any clock or switched net, x, pc or vbc.
- In each channel the tracks are ordered so that the few runs of the pass device's cascode cross the mirror's
  tracks, and not the reverse. mc takes the track next to the supply, iout and vbm the farthest strip tracks,
  and the gates of pc, vbc, vbm and p the lowest gate tracks.
- A well tie separates the pass device's cascode from the mirror's cascodes, so that no run of mc lies beside
  a run of pc.
- gs reaches g through xrg, so it has its spine line between vdd and ib, away from p and vbc, and a vss track
  between its tracks and those of p, n, pc and vbc.
- The mirror's gates right of the pass device (drawn as g_right) run on to xcg, and the left ones reach xcg over
  the top of the block, with a vss track between that line and the pc track. No track of g lies under the pass
  device's gates, and g has no spine line below the mirror.

Each remaining coupling is a handful of crossings of about 0.05 fF each. Together they still kicked iout by
up to 62 nA for about 4 ns at each s1 edge in the CI run of 1e3bb2b, through iout's own line and through vbm.
That line is now shorter (iout to vbm fell from 4.9 to 0.36 fF) and xcio, 0.5 pF from iout to vss, takes the
rest, so that iout_ripple reads 5.3 to 7.8 nA in the CI run of d39b6f8 (`doc/failures/iout-edge-kick.md`). The
figures below are from the extraction of d39b6f8 by `signoff extract`. Its couplings between named nets equal those of f946179,
before xr was shortened, to the last printed digit.

| net | to | first layout (fF) | now (fF) | limit (fF) |
|---|---|---|---|---|
| iout | cd_b | 5.46 | 0.00 | 0.2 |
| iout | pc | 2.91 | 0.15 | 0.2 |
| iout | n | 1.90 | 0.09 | 0.2 |
| iout | any other switched net or clock | 0.08 | 0.05 | 0.2 |
| vbm | vbc | 9.65 | 0.24 | 0.3 |
| vbm | p | 3.75 | 0.25 | 0.3 |
| vbm | pc | 2.59 | 0.15 | 0.3 |
| vbm | gs | 2.54 | 0.06 | 0.3 |
| vbm | rf | 2.10 | 0.07 | 0.3 |
| vbm | x | 1.28 | 0.08 | 0.3 |
| vbm | n | 0.04 | 0.17 | 0.3 |
| g | p | 2.02 | 0.16 | 0.3 |
| g | pc | 0.12 | 0.09 | 0.3 |
| g | x | 0.36 | 0.00 | 0.3 |
| mc | pc | 4.55 | 0.43 | 0.5 |
| mc | gs | 1.48 | 0.00 | 0.5 |
| mc | p | 0.22 | 0.10 | 0.5 |

g also lost 4.47 fF to gs, 1.40 fF to xota_vbp and 1.05 fF to xota_vbpc, since its landing no longer runs beside
gs across the row of the folding sources. gs has 1.65 fF to p and 1.12 fF to vbc, against 7.88 fF and 2.64 fF in
the first layout. With the refresh open, a swing of p reaches g through gs and xrg, so these matter as much as
g's own couplings.

## Coupling to the pass path

vbc, the gate of the pass device's cascode, is a bias line with only gate capacitance on it, and p drives the
pass gate. In the layout of 085edd2 cd_b had 1.72 fF to vbc and cv_b 1.95 fF to p, on neighbouring tracks in
the rows. Each edge of the hold's plates then kicked the pass current, and in whole-macro runs the extracted
stage took about twice the Newton iterations of its schematic (`doc/failures/ci-run-time.md`). Taking out the
couplings between the hold's nets and the pass path and mirror, in a copy of the extracted netlist, brought the
iterations back to the schematic's; taking out those of the rf and rfb lines, or those of n to p and pc, did
not. A vss track now runs between vbc or p and any clock or hold plate (in, cs_b, y, cv_a, cv_b, cd_a, cd_b).

| net | to | 085edd2 (fF) | now (fF) |
|---|---|---|---|
| p | cv_b | 1.95 | 0.20 |
| vbc | cd_b | 1.72 | 0.24 |
| p | cd_b | 0.094 | 0.060 |

The first 1.5 ms of the step bench's no-step deck at tt (wake-up, calibration and the first cycles) took 53 786
Newton iterations and 7856 time points with this layout, against 92 370 and 8989 with that of 085edd2 and
48 415 and 7110 with the stage's schematic, in single runs of ngspice.

Behind the clock generator at rest (a development deck at a 0.1 us maximum step), at tt, iout departed from its
value at the end of a cycle by at most 18 nA over two cycles with xcg at 1 pF, against -2.4 uA in the first
layout and 6.4 nA on the schematic. About 11 nA of it was the step between the phases, most of it the droop of
g through s2, and the rest a peak of +18 nA for about 100 ns after each s1 edge. With xcg at 1.8 pF (30 um) the
same deck gave 13.3 nA at tt and 18.1 nA at ff_hot.

## Results

The bench `benches/output_stage_mirror.sp` runs three cycles of s1 and s2 with the input at vcm, which holds n
near vref/2 and iout near 1.1 uA into a diode-connected nfet_01v8 (W = 2 um, L = 1 um). It reads iout and n in
the last s1, with the refresh closed, and in the last s2, with the gate held. It then powers the stage down and
reads xr from the voltage that 250 nA into n gives, so the ratio does not depend on how xr is modelled.

| figure | value | run |
|---|---|---|
| DRC, KLayout deck and Magic | no violation | `signoff run signoff/output_stage.toml` in the CI run of d39b6f8 |
| LVS | 108 devices and 15 ports match | same run |
| wiring (output_stage.wiring_fF) | 1125.5 fF | same run |
| area (bounding box) | 17738 um² | same run |
| mirror ratio in s1 | 4.0000 (tt), 3.9999 (ss_cold), 4.0001 (ff_hot) | same run, bench mirror |
| mirror ratio in s2, row mirror_ratio 3.96 to 4.04 | 4.0149 (tt), 4.0092 (ss_cold), 4.0250 (ff_hot) | same run |
| mirror ratio on the schematic, s1 and s2 | 3.9999 and 4.0072 (tt), 4.0550 and 4.0562 (ss_cold), 3.9548 and 3.9742 (ff_hot) | `signoff sim signoff/output_stage.toml mirror --schematic`, before xcio |
| n in the last s1, tt | 0.343 V extracted, 0.303 V on the schematic | same benches, before xcio |
| xr at tt, 27 C | 1.1550 MOhm as 24 segments of 47.4 um, each with its contact heads, in the schematic and the layout alike | ngspice on the kit's model, one segment |

In s2 the ratio carries the 2.2 mV step of n and the kick that the opening refresh leaves on g.

## Open points

- At each s1 edge, with the refresh open, g dips by 1.0 mV in the extracted stage and not at all on the
  schematic, which gives the peak of +18 nA on iout. We expect the path to be gs's 1.65 fF to p, most of it
  along the side-by-side runs of the p and gs strips of xrn and xrp, but we have not confirmed it.
- The top-plate nets y, cv_a and cd_a carry 36 to 43 fF of wiring each, against 3 fF in the schematic's wire
  loads. With them the extracted hold settles n 39 mV above the schematic with the input at vcm.
- The schematic's mirror, with xmm and xmp as single instances of nf = 8 and nf = 2, reads 4.055 at ss_cold and
  3.955 at ff_hot where the drawn fingers read 4.000. We have not looked for the cause.
- The units are drawn 7.76 um wide, because the schematic's 7.756 um is off the 5 nm grid.
