# The SKY130 point of tests/fixtures/phase_extracted_tt.txt, the searched
# point of the least-area search whose extracted phase bench it holds.

[switch]
fingers        = 10
finger_um      = 8.27

[clock]
stages         = 4
taper          = 3.28
unit_wn_um     = 0.97
unit_wp_um     = 1.94
feedback_um    = 4.0
