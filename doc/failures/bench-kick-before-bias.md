# Start-up kick that landed before the bias

With the revised core, the chained freq bench at tt failed its own settling check: the tank was still flat at 230 ns and only reached 0.74 V by 250 ns. The benches kicked tank I 1 ns after enable, but the tanks sit at vdd for about 35 ns while the reference mirror and the NMOS gate bias come up, and reach their common mode only near 100 ns. The kick died in an unbiased tank, and the oscillation grew from ngspice's numerical noise, late and at a different time at every corner.

The benches now repeat the kick at 40, 80 and 120 ns, and the start-up bench gives its reversed kick at 70 ns. The start-up figure from seeded noise is unchanged, because it never used the kick. With the kicks the same run at tt settled by 250 ns, and the chained amplitude bench recovered within 0.3% 60 ns after each code change.

The start-up bench's reversed kick had the same fault. In a schematic run at ss_hot with the kick at 6 ns, the tanks fell to 1e-11 V after it, stayed there until 240 ns and reached 90% at 296 ns, so the run tested neither the rotation nor a real start-up. From seeded noise the same corner reached 90% at 139 ns.
