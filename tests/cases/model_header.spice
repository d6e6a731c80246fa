* model test header
.temp 27
