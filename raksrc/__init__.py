"""raksrc: measurement code, benches' post steps and (later) the model of the raksrc ring VCO."""
