# The design's device table with an island p-well large enough that its junction to the deep n-well is about
# as large as Cboost, so that equation (1) without Cppw misses V1 by far more than 15%.
[hipnel_bootsw.island]
pwell_w = 24.0
pwell_h = 24.0
