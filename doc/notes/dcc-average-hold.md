# Corrector averages pulled low by their hold switch

The first corrector held each RC average with a single rvt nmos (nfin=2) between the resistor and its capacitor, gated by the latched enable. In a 20 ns run at ss with 40% input the spine settled at 48.7%, while the two averages that the integrator compared stood 15 mV below the mean of the spine and of its complement.

At ss the nmos has only about 0.33 V of gate drive at mid-supply, so it works near threshold. When the resistor end is above the capacitor the capacitor side is the source and the gate drive stays small, and when it is below, the resistor side is the source and the drive grows. The switch conducts better downwards than upwards, and each average settles below the mean of its clock.

Each hold switch is now a pass gate of one slvt nmos and one slvt pmos (nfin=2), which conduct about equally in both directions at mid-supply. The same run then read 49.7%, with both averages within 2 mV of their clocks' means.
