# Beta multiplier started without its start-up device

With the start-up device removed, the bias core still started at fast_hot on leakage alone, so a missing start-up would not have failed the startup row there.
Fix: Rhold (500 kohm rppd from ngate to vss) keeps the zero-current state stable, and the core now stays off at every corner without Mstart.
