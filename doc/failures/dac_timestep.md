# Timestep collapse in the dac_mc testbench

The first dac_mc run failed in all 30 mismatch samples with "Timestep too small" at 75 ns, naming the clock source and then the code source as the troubled node. The failure point moved with the clock when the clock delay was changed, and it sat on the fourth falling clock edge, which clocks the kit retiming flip-flops. Gear integration did not remove it. The cause inside the flip-flop or the timestep control was not isolated. The transient now runs with a 50 ps step limit, which clears the collapse at every sample, and the testbench was shortened to 85 ns so that the run time stays near 20 s.
