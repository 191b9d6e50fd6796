# Routed blocks of the library's cells
