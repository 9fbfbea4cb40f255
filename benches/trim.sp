Trim array through all 64 codes, referred to sensor capacitance

* KLU, which the whole-macro benches use, stalls on this deck, so it runs on Sparse.
.option sparse

.include cells/canal.spice

* SUPPLY AND REFERENCE
* The system reference is 0.6 V behind 1 kOhm with 100 nF of decoupling at the pin.
vdd vdd 0 {vdd}
vref vrefs 0 0.6
rref vrefs vref 1k
cref vref 0 100n

* POWER-DOWN RELEASED
vpd pds 0 0
rpd pds pd 1k
vpdb pdbs 0 {vdd}
rpdb pdbs pdb 1k

* PHASES
* clk_s rises at 50 us of every 100 us cycle, s1 follows 100 ns later and the
* run starts in s2, so each cycle n transfers in s1 and is read from 100n + 75 us to 100n + 99.8 us.
vs1 s1s 0 pulse(0 {vdd} 50.1u 5n 5n 49.79u 100u)
rs1 s1s s1 1k
vs1b s1bs 0 pulse({vdd} 0 50.1u 5n 5n 49.79u 100u)
rs1b s1bs s1b 1k
vs2 s2s 0 pulse({vdd} 0 49.895u 5n 5n 50.195u 100u)
rs2 s2s s2 1k
vs2b s2bs 0 pulse(0 {vdd} 49.895u 5n 5n 50.195u 100u)
rs2b s2bs s2b 1k
* The comparator is held in reset, tracking its inputs as a load. Its strobe
* would add about 40 % to the run time and its decisions are not used here.
vst strbs 0 0
rst strbs strb 1k

* EXCITATION AND TRIM CODE
* Cycle 0 is discarded and cycles 1 to 64 sweep codes 0 to 63 with the plates
* static. Cycles 65 and 66 transfer at code 32 before and after the sensor step.
* Excitation starts in the middle of the s2 before cycle 65, not after clk_s as
* in the system, so that cycle 65 is already a whole transfer.
vexc excs 0 pwl(0 0 6520u 0 6520.005u {vdd})
rexc excs exc 1k
vcal cals 0 0
rcal cals cal 1k
vt0 t0s 0 pulse(0 {vdd} 250.02u 5n 5n 99.995u 200u 32)
rt0 t0s t0 1k
vt1 t1s 0 pulse(0 {vdd} 350.02u 5n 5n 199.995u 400u 16)
rt1 t1s t1 1k
vt2 t2s 0 pulse(0 {vdd} 550.02u 5n 5n 399.995u 800u 8)
rt2 t2s t2 1k
vt3 t3s 0 pulse(0 {vdd} 950.02u 5n 5n 799.995u 1600u 4)
rt3 t3s t3 1k
vt4 t4s 0 pulse(0 {vdd} 1750.02u 5n 5n 1599.995u 3200u 2)
rt4 t4s t4 1k
vt5 t5s 0 pwl(0 0 3350.02u 0 3350.025u {vdd})
rt5 t5s t5 1k

* SENSOR
* 5 pF on each side. The 100 fF step capacitor has its far plate driven by
* plate_p times k, and k steps from 0 to 1 in the s2 before cycle 66, while
* plate_p sits at 0 V, so the step adds 100 fF to the plate_p side with no charge.
csp plate_p com 5p
csn plate_n com 5p
cstep com far 100f
bfar farsrc 0 v=v(plate_p)*v(kstep)
rfar farsrc far 100
vk kstep 0 pwl(0 0 6620u 0 6620.1u 1)

* BLOCKS UNDER TEST AND THEIR LOAD
xbias ib_ca ib_gs ib_lp ib_hp ib_os vcm pd pdb vdd 0 bias
xca com plate_p plate_n ca_out vcm vref ib_ca s1 s1b s2 s2b exc cal t0 t1 t2 t3 t4 t5 pd pdb vdd 0 cv_stage
xgs ca_out gs_out vcm ib_gs s1 s1b s2 s2b pd pdb vdd 0 gain_stage
xcmp gs_out vcm strb cmp pd pdb vdd 0 comparator
clp gs_out 0 250f
xdlp ib_lp ib_lp 0 0 sky130_fd_pr__nfet_01v8 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdhp ib_hp ib_hp 0 0 sky130_fd_pr__nfet_01v8 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdos ib_os ib_os 0 0 sky130_fd_pr__nfet_01v8 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

.control
save v(ca_out)
tran 10u 6.7m

* SENSITIVITY, VOLTS PER FF
* Each reading is the mean over the settled end of the cycle, because the held output
* rings from one 10 us solver step to the next by up to 0.1 mV (0.4 fF).
meas tran vbase avg v(ca_out) from=6575u to=6599.8u
meas tran vstep avg v(ca_out) from=6675u to=6699.8u
let sens = (vstep - vbase) / 100

* CODE SWEEP
* Each reading is cleared first, because a failed measure would keep the old value.
let vout = vector(64)
let code = 0
while code < 64
  let tfrom = (100 * (code + 1) + 75) * 1e-6
  let tread = (100 * (code + 1) + 99.8) * 1e-6
  unlet vcode
  meas tran vcode avg v(ca_out) from=$&tfrom to=$&tread
  let vout[code] = vcode
  let code = code + 1
end

let trim = (vout - vout[32]) / sens
let lsb_ff = vecmax(abs(trim[1,63] - trim[0,62]))
let low_ff = abs(trim[0])
let high_ff = abs(trim[63])
if low_ff < high_ff
  let range_ff = low_ff
else
  let range_ff = high_ff
end
let sens_mv_per_ff = sens * 1000
print sens_mv_per_ff low_ff high_ff

* CODE CURVE, FOR THE DATASHEET
echo "code trim_ff" > trim_codes.txt
let code = 0
while code < 64
  let value = trim[code]
  echo "$&code $&value" >> trim_codes.txt
  let code = code + 1
end

print lsb_ff range_ff
.endc
.end
