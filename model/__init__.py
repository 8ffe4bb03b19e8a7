"""mimcapdelta real-number model and its benches"""
