* The cells of bench ripple
* bq, extracted by Magic
.subckt bq a b
.ends
