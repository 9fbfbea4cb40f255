# Charge amplifier layout

The drawn core is the cell `charge_amp`: the integrator's OTA, CFB, the reference hold, the reset switches and
the trim array. `layout/charge_amp.py` draws it with klayout.db and `make layout` writes
`build/gds/charge_amp.gds`. The plate and trim-line drivers stay in the schematic cell `plate_driver`, so the
trim lines b0 to b5, bz and bh are ports of the core.

![charge_amp layout](charge_amp-layout.png)

The picture is made by `make picture` (`layout/charge_amp_png.py`) and shows the wells, diffusion, poly, met1
to met4 and capm.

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
  writes to `build/gds/ota_drawn.spice`. The other blocks' OTAs keep their wire loads.
