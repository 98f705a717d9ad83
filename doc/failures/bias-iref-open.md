# Reference pin left open in the bias block

The first bias netlist drew the reference diode on the internal node nbias and never joined it to the iref pin, so the bench's 100 uA went nowhere. Every mirror sat at 0 V and the core drew 118 uA, all of it from the replica sources.

We now put the diode on iref and reach nbias through 10 kohm of res_high_po. The resistor filters the reference and lets the enable switch pull nbias to vss without shorting the user's current source. A whole-macro transient at tt then drew the planned current.
