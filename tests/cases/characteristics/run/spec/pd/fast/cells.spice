* The cells of bench pd
* bq, extracted by Magic
.subckt bq a b
.ends
