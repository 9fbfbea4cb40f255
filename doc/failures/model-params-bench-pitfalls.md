# Model parameters: block-simulation pitfalls

Three things went wrong while the block simulations of meas/model_params.py were brought up.

- ca_out alternated by about 0.16 mV from one solver step to the next, whatever the step size. A reading at
  one instant was then off by up to 0.3 mV, about a third of the half unit. The decks now limit the step to
  1 us and average ca_out over the last 20 us of s1, which agreed with a gear-method run to about 10 uV.
- The output stage's input was first referred to the vcm node. The switched charge then returned through vcm,
  and the run took more than 10 minutes. The input now comes from a grounded copy of vcm (evcm), and the run
  takes about 2 s.
- At ff_hot the comparator's decisions along its slow ramp were mixed over 0.40 mV (none at tt and ss_cold).
  The threshold is placed where a clean step would give as many low decisions as the ramp did, and the run
  fails if the mixed span exceeds 1 mV.

The trim bench read ca_out at one instant with a 10 us step in the same way. It now averages ca_out over the
last 24.8 us of each cycle, which spans about three of its 10 us solver steps. At tt that moved the worst LSB from
7.11 to 6.87 fF and the sensitivity from 0.2374 to 0.2402 mV/fF (signoff sim of the trim bench, tt only).
