* The cells of bench loop
* cfoa, extracted by the project
.subckt cfoa Y X Z W
.ends
