# Trim search ended at code 0

With the tail's fixed part at 1.87 mA, the trim search at tt (1.8 V, 27 C) measured a geometric mean of A(0) and A(255) of 0.81 V already at trim code 0, so the procedure clamped to code 0 and had no room left below. We cut the fixed part to 1.5 mA (tail device 74 um to 61 um), which puts the 0.78 V point near the middle of the trim range. The clean-clone CI run then chose trim codes 5 to 8 and held tt inside the window (0.576 to 1.079 V).
