"""The one exception of the measurement library."""


class MeasError(ValueError):
    """A measurement did not trigger, or its input cannot be measured.

    Raised instead of returning NaN, zero or a stale value, so that a bench
    post script that lets it propagate fails its run.
    """
