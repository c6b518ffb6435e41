* First guess for the operating point: the CSA output at VREF and the input device's gate near its VGS. From zero
* the extracted core needs gmin stepping at every operating point, about ten times as long at tt_1v80_27c. The
* start-up bench starts from zero and leaves it out, and the noise bench sets its own guess.
.nodeset v(xdut.xcore.VCSA)={vref} v(IN)=0.6
