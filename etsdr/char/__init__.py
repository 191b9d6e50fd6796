# Characterisation of the drawn cells
