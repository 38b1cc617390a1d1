# Start-up bench failed its first operating point

With `.ic` on the bias core nodes the startup bench stopped at t = 0 with 'Transient op failed' on the whole lane, although it had run on a reduced lane.
The npn13G2 self-heating nodes do not converge with every device at zero current while node voltages are forced.
Fix: the `.ic` lines were dropped. Both cases start with VCCA at 0 V, where the operating point is the core's zero-current state anyway.
