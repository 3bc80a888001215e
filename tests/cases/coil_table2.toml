# Inductance of seven uniform square coils found by a finite-element solver, typed from
# "Design and Optimization of Inductive-Coupling Links for 3-D-ICs", Table II (FEM rows, chi_w = chi_s = 0).
# Dimensions in um, inductance in nH.

source = "Design and Optimization of Inductive-Coupling Links for 3-D-ICs, Table II"

[[coil]]
label = "I"
outer_um = 150
width_um = 3.0
spacing_um = 1.0
turns = 5
l_fem_nh = 9.22

[[coil]]
label = "II"
outer_um = 250
width_um = 3.0
spacing_um = 1.0
turns = 3
l_fem_nh = 8.55

[[coil]]
label = "III"
outer_um = 200
width_um = 5.0
spacing_um = 1.0
turns = 3
l_fem_nh = 5.32

[[coil]]
label = "IV"
outer_um = 250
width_um = 3.0
spacing_um = 0.5
turns = 4
l_fem_nh = 14.9

[[coil]]
label = "V"
outer_um = 300
width_um = 4.0
spacing_um = 1.0
turns = 5
l_fem_nh = 23.9

[[coil]]
label = "VI"
outer_um = 150
width_um = 1.0
spacing_um = 1.0
turns = 5
l_fem_nh = 14.4

[[coil]]
label = "VII"
outer_um = 400
width_um = 4.0
spacing_um = 0.8
turns = 4
l_fem_nh = 25.4
