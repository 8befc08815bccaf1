* The cells of bench ac
* bq, extracted by the project
