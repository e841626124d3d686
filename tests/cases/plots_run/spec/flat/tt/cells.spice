* The cells of bench flat
* core, extracted by Magic
* bias
