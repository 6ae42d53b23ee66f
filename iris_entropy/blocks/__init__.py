"""HBT library blocks as placed macros: build cache, LEF (CLASS BLOCK), pin check,
abutment arrays, differential-net capacitance balance."""
