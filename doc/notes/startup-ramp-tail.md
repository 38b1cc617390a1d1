# Slow supply ramps counted against the start-up time

With 20 us ramps the start-up time is counted from the later rail at 90%, and the follower current kept following the last 10% of the ramp, so one case measured 1.66 us against the 2 us limit without any start-up delay.
Fix: the slow ramps take 5 us, which still keeps displacement current from starting the core (ngate rises at most 8 mV without Mstart), and a 1 us VCCA ramp from the zero-current state is run beside them.
