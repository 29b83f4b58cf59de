"""sakbb: a 2 MHz unity-gain Sallen-Key low-pass filter and ADC driver on SKY130."""
