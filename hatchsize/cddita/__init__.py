"""The whole CD-DITA: the cells it places, and what one sets for another."""

CONTAINS = ("cdu", "bias")
