Race margin lost when the local clock buffer took the common sigma out
======================================================================

Symptom. The project's race margin row (mean of path B less path A, less three
sigma of the difference, 50 samples at ss_cold) went from 15.4 ps to -2.7 ps
when CLK came to enter through one local clock buffer, while the split row
itself held (148.8 mV). Samples of the split deck at ss_cold: mean B - A
38.8 ps, sigma 13.8 ps, correlation of the two paths 0.53 (the clean-clone CI
run of commit 5c1301b; the split deck's samples on commit d68cc96's tree give
the same figures to 0.01 ps).

Cause. Before the buffer, CLK to BUSY carried 40 ps of sigma common to both
paths, which raised their correlation to 0.94 and left only the parts after the
lead tap in the difference. Those parts are unchanged and independent of each
other: the lead tap to WL 8.2 ps (the lead of copies and the wordline driver),
WL to the 10% split 7.6 ps (the cell), WLSUM to SAE_RAW 8.2 ps (the drawn
core's driver and trip) and the tap to WLSUM 3.2 ps, 14.2 ps together. Three
sigma of that is 41.5 ps against a mean of 38.8 ps. The mean cannot be raised
by the code: one step of the low band moves B - A at ss_cold by about 5 ps,
and the same step moves sf_hot and fs_cold, which share the band and whose
windows end at 300 mV.

Attempts, each with the run that measured it:

1. Low band code 0011 in place of 0111: about 5 ps more mean margin at
   ss_cold, but sf_hot's weaker neighbouring code gives 308 mV, out of its
   window (the trim bench at sf_hot, commit 012536e).
2. The whole lead at twice its widths and wire loads (g1 copy to the quarter
   SAE stage), to cut its mismatch: 50 samples of the split deck at ss_cold
   give B - A sigma 12.5 ps and mean 36.8 ps, a margin of -0.8 ps; the trim
   bench at ff_hot gives 149.3 mV at code 0111, under the high band's 198 mV
   floor (room -55.2 mV).
3. Only the lead's three smallest stages (the copies of the inversion, the
   trip and the first buffer) at twice their widths and wire loads: the trim
   bench gives 185.5 mV at ff_hot with code 0111 (room -18.7 mV) and
   294.3 mV at ss_cold, one code step lower than before.
4. The SAE driver's pull-up as a high-threshold pfet, to lengthen path B most
   where the pfet is slow and cold: path B 27.1 ps longer at ss_cold, 23.9 ps
   at sf_hot and 16.3 ps at fs_cold (the split deck, one run each), which
   moves sf_hot and fs_cold out of their windows before ss_cold gains the
   5 ps it needs.

5. The whole lead at twice its widths and wire loads, with the tap's driver
   doubled as well so that the lead's input edge keeps its slew: the trim
   bench gives 320.7 mV at ss_cold with code 0111 (about 3 ps more mean
   margin than before), 244.2 mV at sf_hot and 255.2 mV at fs_cold (more room
   than before), but 163.7 mV at ff_hot (room -40.5 mV), and the high band
   has no code left whose neighbours both lie in its window (298.3 mV at
   0000, 206.6 mV at 0001, 172.7 mV at 0011).

6. Attempt 5 again with the source and drain square counts of the doubled
   devices halved, which attempts 2, 3 and 5 had left as they were (adding
   series resistance to every doubled stage), and with dummy gates for the
   lead's two outputs' other loads (the start NAND and the WLOFF driver):
   the narrow devices of the lead come out more than twice as strong, so
   at ss_cold the lead shortens by 54.7 ps against 20.0 ps for path B
   (split 413.9 mV at code 0111), while at ff_hot the split rises only to
   257.8 mV. Wire load that brought ss_cold back would take about 15 ps from
   ff_hot, where B - A is 6.5 ps in a nominal run: the lead's copies track
   path B only at the sizes of the gates they copy.

Attempts 2 to 6 were single runs with ctrl's netlist edited in a build folder
of commit d68cc96's tree and were not kept. A seventh run tested where the
driver's 8.2 ps comes from: the extracted core with the trip inverter at four
times its widths (50 samples at ss_cold) gave WLSUM to SAE_RAW a sigma of
7.0 ps against 8.2 ps, so the trip's threshold is the smaller part and the
driver's pull-down current the larger.

The attempts ran before the split deck came to set the start state of every
cell (the failure note on the split deck's metastable cells). With that fix
and the KLU solver the clean-clone CI run of commit 7722c47 gives -2.9 ps:
mean B - A 37.6 ps, sigma 13.5 ps, correlation 0.55, the same segment
sigmas, and a nominal split at ss_cold 13 mV lower (298.1 mV at code 0111).

Fix. The drawn core's driver became twenty cell-sized pass gates into one node
and twenty cell-sized pull-downs in parallel from it, gated by a cut-off
inverter on SAE_RAW (the base branch twelve units, the IADJ branches one, two,
two and three), with the trip inverter at 4.0/1.3 um. The lead's stand-in for
the dummy bitline's discharge and its trip copy went, so each lead stage is a
copy of a fixed gate of path B on that gate's load. The 50 samples of the split
deck at ss_cold (``signoff sim -j 5 signoff/vicrep.toml split`` on commit
163ff2a) give a race margin of 8.4 ps: mean B - A 38.4 ps, sigma 10.0 ps. The
driver and trip's share fell from 8.2 to 4.6 ps (WLSUM to SAE_RAW) and the lead
tap to WL from 8.2 to 4.0 ps, and the cell's 8.3 ps is now the largest part.
In the clean-clone CI run of commit 53c754b, after the cycle flop gained its
reset pull-up, the same row gave 4.8 ps (mean B - A 36.1 ps, sigma 10.5 ps),
met; there the cell's 10% split takes 8.7 ps of sigma, WLSUM to SAE_RAW 5.1 ps
and the lead tap to WL 4.8 ps.
