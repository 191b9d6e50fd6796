# Etsdr dual-rail precharge cells for SKY130
__version__ = "0.1.0"


def Library():
    """The klayout.db Library 'etsdr' with every drawn cell as a PCell."""
    from .layout.pcell import library
    return library()
