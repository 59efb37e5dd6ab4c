Convergence of the jitter mapping table
=======================================

These figures come from the Python model, not from a circuit simulation. Each corner's 63 offsets are drawn
with seed 1 from the offset mean and sigma of the model bench's sample 1, and the comparator noise is that
sample's estimate from .noise. The fixed step of 2^-13 from a table of zeros and the gear start are
calibrated side by side on one record, so they see the same samples, and the SNR gain is measured on
the 2^20 samples that end at each count. The ceiling is the gain of a table of the conditional mean
of td for each code over the whole record, with the conversion gain of the calibrated table, on the
record's last window.

======= =================== ======== =========================== ======== ======== ======== ======== ========
corner  offsets mean, sigma noise    update                      2 M      8 M      32 M     128 M    ceiling
======= =================== ======== =========================== ======== ======== ======== ======== ========
tt      0.27, 5.41 ps       0.703 ps fixed step 2^-13 from zeros 12.63 dB 17.96 dB 18.88 dB 19.26 dB 19.43 dB
tt      0.27, 5.41 ps       0.703 ps gear start                  19.35 dB 19.39 dB 19.37 dB 19.35 dB 19.43 dB
ss_cold 0.94, 8.14 ps       0.845 ps fixed step 2^-13 from zeros 9.61 dB  15.37 dB 17.58 dB 18.00 dB 18.08 dB
ss_cold 0.94, 8.14 ps       0.845 ps gear start                  18.00 dB 18.03 dB 18.02 dB 18.03 dB 18.08 dB
======= =================== ======== =========================== ======== ======== ======== ======== ========

At tt the two updates end 0.09 dB apart after 128 M samples, and the model took 392 CPU s for both.
At ss_cold the two updates end 0.03 dB apart after 128 M samples, and the model took 334 CPU s for both.

The figures were made by ``python3 scripts/convergence.py`` on commit 5eac48b.
