# Targets for the sizer's unit tests: the design's own, with candidate lengths from the small table.
[ota]
ibias_ua = 10.0
peak_iz_ua = 10.0
capacity = 2.0
gm_ratio = 3.5
gm_ratio_mc = 3.0  # over mismatch, the least ratio of the points less mismatch_sigmas
mismatch_sigmas = 3.0
supply_ua = 150.0
weak = 0.97
mirror_error = 0.05
offset = "null"
offset_mv = 1.0
null_range = 4.0
ratios = [2, 3, 4]
windows = ["2", "9/4", "5/2"]
replica_scales = [1, 2, 3, 4, 6, 8]  # of the edge replicas and their sources, least first

[ota.lengths]
tail = [1.0, 4.0]
pair = [1.0]
pmirror = [1.0, 4.0]
nmirror = [1.0, 4.0]
pbias = [1.0, 4.0]
nbias = [1.0, 4.0]
