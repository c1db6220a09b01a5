# Calibration logic notes

## Outputs read as unknown in d_cosim

The first co-simulation showed every output that should be 1 as U. Digital nodes were named like the analog nodes after the dac_bridges (t5_d against T5_D), and ngspice folds case, so each pair became one node driven from both sides. The digital nodes now end in _bit.

## Output edges spread by hundreds of ps

With a 0.5 ns step the measured output delays ranged from 164 ps to 605 ps. A bridge only sees a threshold crossing at an analog time point, so the step sets the timing error. A 50 ps step gives delays consistent to 1 ps and takes about 50 s for 3.2 us.

## Outputs before the first clock edge

In d_cosim the outputs start at 0 and take their reset values (trim = 32) only at the first clock edge, because rst_n is low from time 0 and the reset branch first runs at a clock edge. This is a property of the co-simulation, not of the logic. A bench that needs the reset code from time 0 could start rst_n high for a few ns, which has not been tried.
