# Mean code compressed near full scale

At DC inputs that no bench used then, the mean code followed 4 + 8 Vd within 0.02 code inside about 0.35 V, but fell about 0.3 code short near 80% of full scale on one side.

In steady state the integrator drive must cancel the NRZ minor DAC's imbalance, 8 Vd units of k2, so an input of 0.4 V needs 3.2 k2 and 0.45 V (90% of full scale) needs 3.6 k2. The summer's tails bounded the drive at exactly 3.2 k2, so beyond 80% of full scale the loop could no longer hold the phase error and the mean code stayed short. The loop model (scripts/loop_coefficients.py) gives 0.39 code of compression at 0.45 V with the bound at 3.2 k2, and none at 4.0 k2. The bound exists so that a slip after an overload ends; the model shows the slips returning above 4.2 k2.

The summer's tails were raised to 4.0 k2 (12.5 uA each with the 3.125 uA NRZ unit of that time, 17.5 uA with the 4.375 uA unit of the retuned loop), and adc_fixed gained windows at -0.45 and +0.45 V with the row dc_range (a quarter code). adc_fixed at tt with 12.5 uA tails, on the VCO and bias of commit f8ba64f, read -0.019 and +0.009 code from 4 + 8 Vd at -0.446 and +0.446 V at the pins. The integrator output swing at these inputs was not recorded.
