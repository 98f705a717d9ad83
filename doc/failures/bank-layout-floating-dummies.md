# Bank layout: floating dummies made the operating point fail

The first bank layout left the dummy ring and the spare plate in the middle of each array unconnected: each dummy had its top plate tied to its own bottom plate, and the spare was a bare met3 plate. LVS was clean, because netgen drops a capacitor whose plates are one net, but Magic keeps the dummies and every plate in the extraction. Each such net is a node with capacitors only, so ngspice reported a singular matrix at the operating point, fell back to gmin and source stepping, and both failed. The bank bench took 90 s instead of 9 s, and a whole-macro freq run was still going after 11 minutes.

The dummies are now bridged in met3 round each ring and joined to a vss trunk beside the array, and the spare plates have a tab to a vss track like any unit. The vss trunk reaches the substrate ties through the tap strip of one switch row. The operating point converges without warnings, and the bank bench takes 8 s.
