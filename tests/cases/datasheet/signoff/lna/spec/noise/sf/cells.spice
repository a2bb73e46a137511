* The cells of bench noise
* lna_core, extracted by the project
* lna_core
* lna_casgate
* lna_buffer
