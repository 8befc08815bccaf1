* The cells of bench ac
* bq, extracted by Magic
.subckt bq a b
.ends
