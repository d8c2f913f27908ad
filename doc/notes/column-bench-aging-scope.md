# Column bench: aging outside the stress window

The aging model integrates K x F(Vds)^(1/0.45) with the bench acceleration K = 2^26. Applied at all times, it also ages the input devices during the pre-stress staircase. A single element evaluating every 30 ns at mid-rail, with the acceleration constant, aged by 0.63 s in 1 us and moved its threshold by 14 mV, which is several staircase steps.

The same test showed a second fault. The age integrator is a capacitor with a 1 Tohm leak to give its node a DC path, and in the operating point the charging current flows through that leak alone. The element started the transient with an age of 1.3e7 s.

The aging wrapper now applies K only while the stress rail is above 1 V, since the bench shortens the stress window alone and every other phase runs in real time. The charging current is zero in the operating point (time = 0). With both changes the same element aged by 9 ns of equivalent stress and shifted by 3.5 uV.
