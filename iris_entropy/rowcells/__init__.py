"""CMOS row cells: row rules measured from the kit, placer/router, LEF, Liberty."""
