# Polynomial of 1/A at the swing's edges

The stage model's 1/A is a polynomial fitted so that its integral follows the OTA input that holds each output level (benches/model_ota.sp, 21 levels from -0.8 to +0.8 V). At degree 4 it missed the span from 0.76 to 0.8 V by 6 % at tt. At degree 6 it missed several spans by 5 to 6 % at ss_hot, where A falls from 2520 at zero to 560 at 0.76 V and 360 at 0.8 V.

Fix: degree 8, which follows every span within 2 % at the five corners.
