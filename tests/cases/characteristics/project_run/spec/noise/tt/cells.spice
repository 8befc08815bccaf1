* The cells of bench noise
* bq
