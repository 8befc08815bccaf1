* The cells of bench psrr
* bq, extracted by Magic
.subckt bq a b
.ends
