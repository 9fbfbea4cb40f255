Comparator decisions under mismatch, against a run with a 1 ns maximum step

vdd vdd 0 {vdd}
vpd pds 0 0
rpd pds pd 1k
vpdb pdbs 0 {vdd}
rpdb pdbs pdb 1k

* STROBE
* 50 ns pulses 1 us into every 100 us sensor cycle, as clock_gen makes them during the search.
* The pulses are written out, because ngspice skipped the last period of a pulse source.
vst strbs 0 pwl(0 0 1u 0 1.005u {vdd} 1.05u {vdd} 1.055u 0
+ 101u 0 101.005u {vdd} 101.05u {vdd} 101.055u 0
+ 201u 0 201.005u {vdd} 201.05u {vdd} 201.055u 0
+ 301u 0 301.005u {vdd} 301.05u {vdd} 301.055u 0)
rst strbs strb 1k

* INPUTS
* inp stands for the held gain stage output (about 0.5 pF behind 135 kOhm), inn for the
* vcm ladder (5 pF behind 2.25 MOhm). The difference changes halfway through each cycle:
* +4, -4, +8 and -8 mV, beyond the comparator's offset (1 mV, 1 sigma). Cycles shorter
* than the real 100 us leave the last strobe's kick on vcm.
vinp inps 0 pwl(0 {vdd/2+4m} 50u {vdd/2+4m} 50.1u {vdd/2-4m} 150u {vdd/2-4m} 150.1u {vdd/2+8m}
+ 250u {vdd/2+8m} 250.1u {vdd/2-8m})
rinp inps inp 135k
cinp inp 0 0.5p
vinn inns 0 {vdd/2}
rinn inns inn 2.25meg
cinn inn 0 5p

xdut inp inn strb out pd pdb vdd 0 comparator
cout out 0 5f

.control
save v(out) v(vdd)
let slots = 4
let taken = vector(4) * 0
let held = vector(4) * 0
let reference = vector(4) * 0

* DEFAULT STEP
* Each decision is read when the strobe has fallen, as the logic takes it, and again just
* before the next strobe.
tran 1u 402u
let slot = 0
while slot < slots
  let tend = (slot * 100 + 1.2) * 1e-6
  let tnext = (slot * 100 + 100.9) * 1e-6
  unlet dend
  unlet dnext
  meas tran dend find v(out) at=$&tend
  meas tran dnext find v(out) at=$&tnext
  let taken[slot] = dend
  let held[slot] = dnext
  let slot = slot + 1
end

* REFERENCE, 1 NS MAXIMUM STEP
tran 1u 402u 0 1n
let slot = 0
while slot < slots
  let tend = (slot * 100 + 1.2) * 1e-6
  unlet dref
  meas tran dref find v(out) at=$&tend
  let reference[slot] = dref
  let slot = slot + 1
end

* JUDGEMENT
* A decision counts as wrong where it differs from the reference's, or where the reference
* itself contradicts the input's sign.
let half = v(vdd)[0] / 2
let signs = vector(4) * 0
let signs[0] = 1
let signs[2] = 1
let decision_errors = mean((taken gt half) ne (reference gt half)) * slots
let reference_errors = mean((reference gt half) ne signs) * slots
let hold_errors = mean((taken gt half) ne (held gt half)) * slots
print taken reference held
echo "decision_errors = $&decision_errors"
echo "reference_errors = $&reference_errors"
echo "hold_errors = $&hold_errors"
.endc
.end
