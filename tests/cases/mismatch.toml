# Written by filmek mismatch at 25691a9 (doc/runs); a copy for the sizer's unit tests.
# commit 25691a9, python3 -m filmek mismatch (build of the mismatch fit, 200 samples a length, tt_mm, 27 C)
[nfet]
model = "sky130_fd_pr__nfet_g5v0d10v5"
corner = "tt_mm"
temperature = 27.0  # C
drain = 1.8  # |VDS|, V
width = 4.0  # um
lengths = [0.5, 1.0, 2.0, 4.0, 8.0]  # um
samples = 200
seed = 17
a_vt = 8.09122  # mV um, one device
a_vt_pair = 11.4427  # mV um, difference of two devices
a_vt_kit = 8.2  # mV um, sw_mm_vth0
a_vt_difference = -0.0132662  # a_vt / a_vt_kit - 1
a_vt_uncertainty = 0.0224168  # relative, one sigma, from the sample count
a_beta = 0.0626053  # % um, one device
sigma_vt = [6.30494, 3.74196, 2.78456, 2.21037, 1.29723]  # mV, a length
sigma_beta = [0.0397952, 0.0244108, 0.0232118, 0.0191099, 0.0116378]  # %, a length
sigma_drawn = [6.29045, 3.74394, 2.79301, 2.21023, 1.29836]  # mV, of the delvto drawn by the kit
gmid = [[15.0936, 5.01193], [14.925, 5.04414], [15.1573, 4.96734], [15.0667, 5.02821], [15.1924, 5.01005]]  # 1/V at the two bias points
gate = [[0.82, 1.11], [0.87, 1.16], [0.86, 1.17], [0.86, 1.17], [0.85, 1.17]]  # |VGS|, V

[pfet]
model = "sky130_fd_pr__pfet_g5v0d10v5"
corner = "tt_mm"
temperature = 27.0  # C
drain = 1.8  # |VDS|, V
width = 4.0  # um
lengths = [0.5, 1.0, 2.0, 4.0, 8.0]  # um
samples = 200
seed = 18
a_vt = 12.2566  # mV um, one device
a_vt_pair = 17.3334  # mV um, difference of two devices
a_vt_kit = 12.0  # mV um, sw_mm_vth0
a_vt_difference = 0.0213799  # a_vt / a_vt_kit - 1
a_vt_uncertainty = 0.0224168  # relative, one sigma, from the sample count
a_beta = 0.316161  # % um, one device
sigma_vt = [9.29027, 6.10556, 4.01851, 2.87549, 2.30963]  # mV, a length
sigma_beta = [0.210374, 0.125591, 0.119211, 0.0826459, 0.0644075]  # %, a length
sigma_drawn = [9.21825, 6.08357, 4.0155, 2.87362, 2.3053]  # mV, of the delvto drawn by the kit
gmid = [[14.8943, 4.9638], [15.2487, 4.94894], [14.8897, 4.94529], [14.8351, 4.9365], [15.1716, 4.9773]]  # 1/V at the two bias points
gate = [[0.95, 1.26], [1.06, 1.35], [1.05, 1.37], [1.08, 1.38], [1.07, 1.38]]  # |VGS|, V
