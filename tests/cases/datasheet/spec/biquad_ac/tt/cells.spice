* The cells of bench biquad_ac
* cfoa, extracted by the project
* cfoa
.subckt cfoa Y X Z W
.ends
