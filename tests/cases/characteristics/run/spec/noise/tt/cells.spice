* The cells of bench noise
* bq
.subckt bq a b
.ends
