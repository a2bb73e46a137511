* The cells of bench twotone
* lna_core, extracted by the project
* lna_core
* lna_casgate
* lna_buffer
