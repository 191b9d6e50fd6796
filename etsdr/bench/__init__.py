# Benches of the specification
