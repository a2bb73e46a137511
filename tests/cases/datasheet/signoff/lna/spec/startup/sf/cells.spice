* The cells of bench startup
* lna_core, extracted by the project
* lna_core
* lna_casgate
* lna_buffer
