* ----------------------------------------------------------------------------
* lna_coil.spice : lumped coil with a Q of 8 at 4.95 GHz
* ----------------------------------------------------------------------------

.subckt lna_coil a b l=5n
lcoil a    mid  {l}
rcoil mid  b    {2*3.141592654*4.95e9*l/8}
.ends lna_coil
