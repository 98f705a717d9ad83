# Search fault patch that no longer applied

`git apply --check` of tests/faults/search_compare.patch failed on the band search with the DAC loop, because the comparison it edits had become `keep = total >= goal`, shared by the bank and DAC searches, and the lines around it had moved. A fault whose patch does not apply cannot be caught, so the fault check would fail.

## Fix

The patch was made again against the present RTL with the same slip, `total <= goal`, which now turns every decision of both searches the wrong way. On a patched copy the logic bench at tt reported 363 failures of 400 cases (on be64992).
