# Bias cell stays off at ss, 1.71 V, -20 C

After a supply ramp with no operating point, the bias cell settled with no current at ss, 1.71 V and -20 C, while it started at tt and ff. The start-up devices had done their work (pbias was at 0 V), yet pcas sat at 1.47 V and ncas at 0.21 V, so every cascode was off. The unit that set pcas was itself cascoded by ncas, and the unit that set ncas was cascoded by pcas, which made a second zero-current state. The two generator units are now plain mirror devices without cascodes. The cell then starts within about 1 us of the end of a 1 us ramp at every corner and temperature, and the output currents are 9.5 to 10.2 uA.
