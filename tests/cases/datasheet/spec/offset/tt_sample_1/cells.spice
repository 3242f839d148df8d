* The cells of bench offset
* cfoa, extracted by the project
.subckt cfoa Y X Z W
.ends
