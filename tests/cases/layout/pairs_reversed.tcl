set matched_pairs {{G2 G1} {H2 H1} {D C} {RN SN}}
