* an include that is missing
.include not_there.inc
