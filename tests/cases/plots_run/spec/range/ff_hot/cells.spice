* The cells of bench range
* core, extracted by Magic
* bias
