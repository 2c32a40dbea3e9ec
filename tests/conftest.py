"""Shared set-up: the kit readers cache by kit name, so each test starts with empty caches."""

import pytest

from wolcellkit import kit


@pytest.fixture(autouse=True)
def fresh_kit_cache():
    kit.rules.cache_clear()
    kit.layers.cache_clear()
    yield
    kit.rules.cache_clear()
    kit.layers.cache_clear()
