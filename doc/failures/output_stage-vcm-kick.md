# output_stage: hold charge taken from the vcm ladder

Seen: in `benches/dev/output_stage.sp` at tt, node N swung by up to 150 mV within each sensor cycle and the
gain came out 4.6 % high. vcm jumped by 40 to 50 mV at every phase edge.

Cause: the first hold took its switched charge from vcm. The damping capacitor's bottom plate went from vss
to vcm, and Cv's top plate went from x to vcm, about 0.15 pC each per edge. The bias ladder's 2.25 MOhm and
5 pF restore vcm with an 11 us time constant, so vcm was still moving at the end of each phase. The loop
holds x on vcm, so N followed it, and a load capacitor from x to vss made N follow it 3.5 times over.

Fix: Cv now switches between vss and x with its bottom plate from vref to vss, and three quarters of the
damping capacitor swing their bottom plates from vss to vdd, which removes 1.5 Cf vcm exactly. Only the
signal charge Cs (in - vcm) still passes through vcm. The load on x goes to vcm instead of vss. The swing of
N within a cycle fell from about 150 mV to 35 mV at in = vcm + 150 mV.

The compliance copy in the bench had shared the same ladder and doubled the kicks. With a bias of its own
the gain error is +3.9 % (2.60 nA/fF against 2.50, tt). What remains is the signal charge through vcm and
the parasitic capacitance on cv_a and cd_a, which switch between vss or N and x. In the whole macro every
stage shares vcm, so the hold will see larger kicks than in this bench.
