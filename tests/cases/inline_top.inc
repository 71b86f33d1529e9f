* top of an inline case
.include inline_child.inc
.include /no/such/kit/models.spice
