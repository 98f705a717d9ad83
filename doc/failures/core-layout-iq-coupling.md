# Core layout: I and Q tank trunks side by side

In the first routed core every vertical met2 trunk sat in one column on the left, in the order of the net names, so the trunks of ip and qn ran next to each other for about 125 um. The extraction gave 24.6 fF from ip to qn, against 1.4 fF from in to qp and under 2 fF for the other two I to Q pairs. A coupling between the tanks that is not the same on both sides of each tank pulls the quadrature phase.

We moved the trunks of qp and qn to the right of the array, mirroring those of ip and in on the left, kept an empty track on each side of every tank net in the trunks and the channels, and put I's tank tracks first and Q's last in each channel. The four I to Q couplings are now 1.2 to 1.9 fF, and each tank node carries about 91 to 100 fF of wiring in all.
