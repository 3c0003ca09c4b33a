targets {
    output_current 100e-9
