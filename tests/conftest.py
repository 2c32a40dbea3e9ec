"""Shared set-up: each test starts with empty caches of the kit's tables."""

import pytest

from wolcellkit import kit


@pytest.fixture(autouse=True)
def fresh_kit_cache():
    kit.read_rules.cache_clear()
    kit.read_layers.cache_clear()
    yield
    kit.read_rules.cache_clear()
    kit.read_layers.cache_clear()
