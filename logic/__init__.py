"""mimcapdelta test controller benches"""
