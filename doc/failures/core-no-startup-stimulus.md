# Whole-macro benches without a start-up stimulus

ngspice's devices are silent in transient, and the two tanks are exactly symmetric, so a bench that only raised en left the macro at its DC point. At code 255 the tanks stayed still for 100 ns and the frequency bench ran for ten minutes on a circuit that never oscillated.

An `.ic` on a tank node, the first fix tried, crashes ngspice 45 here with a segmentation fault on these decks. The benches now put a 100 ps differential current pulse into tank I alone, 1 ns after en, so that the coupling and not the stimulus decides the rotation. The start-up bench uses seeded noise sized from a .noise run, and a kick that starts the opposite rotation.
