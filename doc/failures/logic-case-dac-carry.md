# Band-search cases that started on the previous case's DAC code

When the case list of the band-search testbench was split over parallel shards, we checked whether every case starts from the same state whichever cases ran before it. The DUT is reset at the start of every case, but the testbench's model of the DAC output is not. It follows the DAC code 300 ns late, and a case held reset for only two reference cycles and started the oscillator 40 ns after reset fell. For about 260 ns the oscillator therefore ran at the DAC code that the previous case had left, and the first window of the bank search saw a phase that depended on the case before it. On the fixture table this changed the DAC code or the lock error of 14 of the 400 records (for example fll_1556MHz locked at DAC code 115 with -0.52 counts after the previous lock, and at 114 with 0.02 counts after a settled DAC). No verdict changed.

## Fix

In the case list, reset is now held until 300 ns after the last change of the DAC code, so that every case starts with the oscillator at DAC code 128. Cases that follow one which left the DAC at mid-scale start exactly as before. The target lists (+targets, +fll_targets) keep the short reset, so their figures do not move. After the fix, one run of the whole list and the merged four shards gave the same 400 records, word for word, on the fixture table.
