# The converter's scans passed the bench's time limit

`TDC_SCAN="1 2 4 5 6 8 9 10" signoff sim -j 8 signoff/kudriftclock.toml tdc --corner slow --samples 10` on revision 8893cbf scanned the eight slow mismatch samples that had not been scanned, every 1 ps input of each, side by side on the 8-core machine. For the first 75 minutes six other runs shared the machine (the crossings with the passives of the other corner and two `spur` runs). A scan converts about 530 inputs in five decks of up to 121 conversions, and a deck took 18 to 22 CPU-minutes. After 110 minutes of wall time `signoff` stopped seven of the eight runs in their last deck, at the `tdc` bench's `minutes = 110`, and the bench keeps its conversions in memory until the end, so nothing of them was kept. Sample 8 ended first, after 6598 s of wall time (523 conversions, 81.9 CPU-minutes).

Sample 8 read all 40 codes with no failed conversion: step 10.0 ps, zero codes 1.8 and 1.8 steps below and above the flip, narrowest code 0.4 and widest 1.9 steps, at the scan's 1 ps tolerance. Run W's edges of the same sample (`tests/cases/tdc_edges_run_w`) give no missing code either, with zero codes of 1.75 and 1.72 steps, a narrowest code of 0.32 and a widest of 1.83 steps, each step here taken as the mean over the whole range of edges.

Fix: `make tdc-scan` now runs under `tests/cases/tdc_scan.toml`, which includes the models configuration and sets `patience = 3`, so a scan has 330 minutes, and it runs at most four scans at once (`SCAN_JOBS`). The seven samples are still to be scanned (`tdc_scan` in `signoff/pending`).
