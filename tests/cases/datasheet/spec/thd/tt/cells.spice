* The cells of bench thd
.subckt cfoa Y X Z W
.ends
