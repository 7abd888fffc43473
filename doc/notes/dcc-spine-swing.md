# Spine short of the rails

With starving devices of 450 fins (pmos) and 500 fins (nmos) behind switches of 150, the spine at ss with 40% input swung only from 24 mV to 0.62 V, with a 20 to 80% rise of 39 ps at 6 GHz. The integrator balanced the averages, but the duty read at half supply was 48.3%, because the mean of a clock that does not reach its rails is not its duty times the supply.

The starved stage was too weak for the 120 fF spine at ss. A stack of switch and starving device carries well under what the switch alone would, and with small switches the switches, not the starving devices, set the current. The stage now has starving devices of 600 (pmos) and 700 (nmos) fins behind switches of 400, driven by a 96-fin inverter. The spine reaches both rails at ss with a 20 to 80% rise of about 23 ps at 40% input.
