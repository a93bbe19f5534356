* The cells of bench model
* trsw, extracted by Magic
* lna1, extracted by Magic
* bias, extracted by Magic
* divider
* lna2
* trx_ctrl
* sg13g2_inv_1
