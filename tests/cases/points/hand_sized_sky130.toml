# The hand-sized SKY130 core of commit 95b87fb, before the least-area
# search: a fixed point for the area model's hand counts and Magic test.

[switch]
fingers        = 10
finger_um      = 10.0

[clock]
stages         = 4
taper          = 3.4
unit_wn_um     = 1.0
unit_wp_um     = 2.0
feedback_um    = 8.7
