# load_regulation_mismatch, attempt 2: split copies at L 4 um

Row: load_regulation_mismatch (project row), dcreg's loadreg_mv at most 5 mV
in every one of 10 fixed-seed mismatch samples at tt and fast_hot.

Change: each fold side of stage1 takes the load replica's share through two
separate 8/4 um copies (64 um2 a side, against 16 um2), placed ABBA in
their row. Every device on repd has L = 4 um. The replica xrep is 1.4/4 um
(1/5000 of the main pass) into a 32/4 um diode at twice a side's copy
current, so repd stays within about 2.5 times its former time constant.

Runs: `signoff sim` of the dcreg bench at tt and fast_hot over 10 samples and
of the accuracy bench at 10 mA over 30 samples at tt, extracted core,
2026-12-23, on this change alone; the figures of the design as kept are
those of the signoff run that README.md names.

Figures: load_regulation_mismatch 1.25 to 10.0 mV at tt (3 of 10 over
5 mV) and 1.06 to 8.0 mV at fast_hot (2 of 10), against 2.0 to 16.6 and
1.3 to 13.7 mV before; output_error_heavy -1.40 to +1.49 % (met). No row
that met before missed in these runs.

Analysis: the fold sinks (xsinkf, xsinkr) and the PMOS mirror load carry
their own mismatch, an offset of about dI/gm1 that falls as the replica
raises gm1 with the load, so the spread between no load and 10 mA keeps a
floor near 2 mV sigma at vout (a hand estimate, not isolated in a run) even
with ideal copies. Kept, because it halves the spread and meets
output_error_heavy. A next attempt would let the replica lift the gate of
the large fold sinks themselves, so that its share is matched by their
area, rather than adding copies beside them.
