* The cells of bench cal
* core, extracted by Magic
* bias
