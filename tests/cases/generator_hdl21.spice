* The pair of generator_plain.spice in Hdl21's form, with other spellings of the same values
.SUBCKT pair
+ P Q GND
* No parameters

xC1
+ P GND
+ cap_cmim
+ w='6.925E-6' l = '0.000006925'

xL1
+ P Q GND
+ inductor2
+ w='6u' s='2U' d='30u' nr_r='1' l_s00='13.6575p' r_s00='55m' ; an inline comment

.ENDS
