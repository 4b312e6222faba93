# khaki-band

## Results
