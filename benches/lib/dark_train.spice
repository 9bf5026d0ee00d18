* ---------------------------------------------------------------------------
* dark_train.spice : Poisson dark pulses, written by dark_train.py
* ---------------------------------------------------------------------------
* 5 Mcps from 2.411 us to 4.24 us, seed 1

xdark0   cathode cell    sipm_avalanche t0=2.62561u
xdark1   cathode cell    sipm_avalanche t0=2.68730u
xdark2   cathode cell    sipm_avalanche t0=3.76238u
xdark3   cathode cell    sipm_avalanche t0=3.83567u
xdark4   cathode cell    sipm_avalanche t0=3.85874u
xdark5   cathode cell    sipm_avalanche t0=4.21870u

vdarkbp darkbp  0       pwl(0 0 2.62561u 0 2.68730u 0 3.76238u 0 3.83567u 0 3.85874u 0 4.21870u 0)
rdarkbp darkbp  0       1k
