# Step bench: two steps in one ngspice run

The step bench needs a +200 fF and a +400 fF step without calibration. A deck that ran the first transient, changed the step with alterparam and ran again after `reset` stopped making progress in the second run. A deck with two copies of the macro failed at once: ngspice reported 0 inputs and 0 outputs for the second d_cosim instance.

Cause: the Icarus co-simulation is loaded once per ngspice process and cannot be restarted, and a second instance of it gets no ports.

Fix: the step bench is a command that runs the same deck twice, as two ngspice processes side by side (meas/variants.py), one for each step.
