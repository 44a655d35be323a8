# UPCLAT Python package
