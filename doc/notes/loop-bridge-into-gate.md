# Bridge driving a buffer gate

In the cycles run at tt the transient stopped at the first falling edge of REF, where the logic first clocks, with "timestep too small" on a dac_bridge branch. Every output of the bridge that drove the input of a kit buffer directly failed this way; the bits that reached the DCO through 1 kohm did not.

A resistor of 100 ohm now stands between each bridge output and its kit buffer, for the logic's own output drive. The run then passed the edge.
