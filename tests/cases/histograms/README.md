# Histogram case

This folder is laid out as a checkout, so `accord.histograms.draw` can take it as its root.

The signoff reference table `reference.tt_025C_1v80.csv` is made up for this case. Its errors lie on either side of the bin edges of the kit-table histograms, beyond the outer edges, and at kit delays of zero and below, which are left out and counted.

The model `libs/models/sky130_fd_sc_hd/tt_025C_1v80/inv_1.json` is a copy of the committed model of hd inv_1 at commit c82da02, and `runs/reference/sky130_fd_sc_hd.tt_025C_1v80.csv` holds the comment lines, the header and the inv_1 rows of the committed reference data at the same commit, which the model was fitted on. Both must be copied again when the grid code changes what `accord check-models` recomputes.
